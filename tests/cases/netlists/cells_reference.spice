* Hand-written reference netlist of the six analog leaf cells
.subckt seslog_logcell VDD VSS VG SA SB OUT T1 T2 T3 T4
XMA VSS VG SA VDD sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.08 nrd=0.00029 nrs=0.00029 sa=0 sb=0 sd=0 mult=1 m=1
XMB VSS VG SB VDD sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.08 nrd=0.00029 nrs=0.00029 sa=0 sb=0 sd=0 mult=1 m=1
XML1AL OUT MR1 NL1A VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMK1A OUT SA SC1A VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 mult=1 m=1
XMI1A SC1A SA SS1A VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=10 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMD1A SS1A SS1A T1 VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XML1BL MR1 MR1 NL1B VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMK1B MR1 SB SC1B VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 mult=1 m=1
XMI1B SC1B SB SS1B VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=10 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMD1B SS1B SS1B T1 VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XML2AL OUT MR2 NL2A VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMK2A OUT SA SC2A VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 mult=1 m=1
XMI2A SC2A SA SS2A VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=10 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMD2A SS2A SS2A T2 VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XML2BL MR2 MR2 NL2B VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMK2B MR2 SB SC2B VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 mult=1 m=1
XMI2B SC2B SB SS2B VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=10 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMD2B SS2B SS2B T2 VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XML3AL OUT MR3 NL3A VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMK3A OUT SA SC3A VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 mult=1 m=1
XMI3A SC3A SA SS3A VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=10 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMD3A SS3A SS3A T3 VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XML3BL MR3 MR3 NL3B VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMK3B MR3 SB SC3B VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 mult=1 m=1
XMI3B SC3B SB SS3B VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=10 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMD3B SS3B SS3B T3 VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XML4AL OUT MR4 NL4A VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMK4A OUT SA SC4A VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 mult=1 m=1
XMI4A SC4A SA SS4A VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=10 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMD4A SS4A SS4A T4 VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XML4BL MR4 MR4 NL4B VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMK4B MR4 SB SC4B VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 mult=1 m=1
XMI4B SC4B SB SS4B VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=10 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMD4B SS4B SS4B T4 VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XML1AU NL1A MR1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XML1BU NL1B MR1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XML2AU NL2A MR2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XML2BU NL2B MR2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XML3AU NL3A MR3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XML3BU NL3B MR3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XML4AU NL4A MR4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XML4BU NL4B MR4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt seslog_inmirror VDD VSS IIN OUT VCP ON ONB
XMM1 N1 IIN VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMC1 IIN VCP N1 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMM2 N2 IIN VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMC2 OUT VCPO N2 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMSN VCPO ON VCP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMSP VCPO ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMSQ VCP ONB VCPO VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
CIIN IIN VSS 20f
CN1 N1 VSS 5f
CN2 N2 VSS 5f
.ends

.subckt seslog_outstage VDD VSS VC FB IOUT VCP TF ON RUNB RUN HOLD HOLDB
XMF VDD VC TF TF sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMPS TF ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XCC VC VDD sky130_fd_pr__cap_mim_m3_1 W=47 L=47 MF=1 m=1
XMPU VC ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMC NC TF VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
XMOUT NO TG VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
XMCC FB VCP NC VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMOC NM VCP NO VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMMU IOUT RUNB NM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMMD VSS RUN NM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
CVC VC VDD 20f
CNC NC VDD 5f
CNO NO VDD 5f
XMHR TX VSS TF VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMHRN TF VDD TX VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMHP TG HOLD TX VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMHN TX HOLDB TG VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
CTG TG VDD 5f m=1
.ends

.subckt seslog_bias VDD VSS IREF VG VCP IX IW TL1 TL2 TL3 TL4 TA1 TA2 TA3 TA4 TF TT NG ON ONB U1 U2
XMSR NG ON IREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMN0A NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMN0B NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPDN NG ONB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMSTL1 TL1 ON DTL1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTL1 DTL1 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTL2 TL2 U1 DTL2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTL2 DTL2 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTL3 TL3 U2 DTL3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTL3 DTL3 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTL4 TL4 U2 DTL4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTL4 DTL4 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTA1 TA1 ON DTA1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTA1 DTA1 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTA2 TA2 ON DTA2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTA2 DTA2 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTA3 TA3 ON DTA3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTA3 DTA3 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTA4 TA4 ON DTA4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTA4 DTA4 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPUP PG ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMP0 NP0 PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMP0C PG VCP NP0 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMSPT PG ON DP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUPA DP NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMUPB DP NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPX NPX PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMPXC NQX VCP NPX VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMSX IX ONB NQX VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPW NPW PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMPWC NQW VCP NPW VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMSW IW ONB NQW VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPG NPG PG VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=8 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1 m=1
XMPGC NQG VCP NPG VDD sky130_fd_pr__pfet_01v8_lvt W=200 L=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
XMSG VG ONB NQG VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMNG VG VG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=800 L=1 nf=10 ad=116 as=139.2 pd=802.9 ps=963.48 nrd=0.0003625 nrs=0.0003625 sa=0 sb=0 sd=0 mult=1 m=1
XMPDG VG ONB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMSCP NCP ONB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMCP VCP VCP NCP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMSC VCP ON DC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUC DC NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPDC VCP ONB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
CNG NG VSS 50f
CPG PG VSS 50f
CVCP VCP VSS 50f
CVG VG VSS 20f
XMSTF1 TF ON DTF1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTF1 DTF1 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTF2 TF ON DTF2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTF2 DTF2 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTF3 TF ON DTF3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTF3 DTF3 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTF4 TF ON DTF4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTF4 DTF4 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTT TT ON DTT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTT1 DTT NG DT1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMUTT2 DT1 NG DT2 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMUTT3 DT2 NG DT3 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMUTT4 DT3 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt seslog_start VDD VSS TT NG ON ONB POR PORB RUN RUNB
XMPR TT ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMCL VDD NG TT VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XTMR TT VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
XMIP DET TT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMIN DET TT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMAP1 NA ONB NP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMAP2 RUNI RUNBI NA VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMAN1 RUNI ONB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMAN2 RUNI RUNBI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMBP1 NB DET VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMBP2 RUNBI RUNI NB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMBN1 RUNBI DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMBN2 RUNBI RUNI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMOP RUNB RUNI VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMON RUNB RUNI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XCRB RUNB VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XMRP RUN RUNB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMRN RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XCR RUN VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
CTT TT VSS 10f
CRUNB RUNB VSS 20f
CRUNI RUNI VSS 10f m=1
CRUNBI RUNBI VSS 10f m=1
XMAP0 NP POR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMAN0 RUNI POR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMPP TT PORB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt seslog_por VDD VSS NG ONB POR PORB
XMRD PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRA1 PD NG RA1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMRA2 RA1 NG RA2 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMRA3 RA2 NG RA3 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMRA4 RA3 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMRM1 NM PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRM2 NM PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMTH X NG NM VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMSA1 X NG SA1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSA2 SA1 NG SA2 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSA3 SA2 NG SA3 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSA4 SA3 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPX X ONB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XMI1P POR X VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMI1N POR X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMI2P PORB POR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMI2N PORB POR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
CXW X VSS 10f m=1
CPOR POR VSS 10f m=1
CPORB PORB VSS 10f m=1
.ends

.subckt seslog_hold VDD VSS ASEL1 ASEL0 NG RUNB HOLD HOLDB
XMI1P A1B ASEL1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMI1N A1B ASEL1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMD1P D1 A1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMD1N D1 A1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XCD1 D1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XME1P D1B D1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XME1N D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMR1A R1 A1B NE VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMR1B CH D1 R1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMF1A F1 ASEL1 NE VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMF1B CH D1B F1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMI0P A0B ASEL0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMI0N A0B ASEL0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMD0P D0 A0B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMD0N D0 A0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XCD0 D0 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XME0P D0B D0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XME0N D0B D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMR0A R0 A0B NE VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMR0B CH D0 R0 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMF0A F0 ASEL0 NE VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMF0B CH D0B F0 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMEN NE RUNB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XCH CH VSS sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
XMCL VDD NG CH VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMRS CH RUNB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS1 CH NG S1 VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS2 S1 NG S2 VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS3 S2 NG S3 VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMS4 S3 NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMDP DET CH VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMDN DET CH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMHP HOLD DET VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMHN HOLD DET HS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMHS1 HS NG HS1 VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMHS2 HS1 NG HS2 VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMHS3 HS2 NG HS3 VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMHS4 HS3 NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMHC VDD NG HS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMHD HOLD RUNB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XCHR HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XMBP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XMBN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
CCHW CH VSS 10f m=1
CD1W D1 VSS 5f m=1
CD0W D0 VSS 5f m=1
CDETW DET VSS 5f m=1
CHOLDW HOLD VSS 20f m=1
CHOLDBW HOLDB VSS 20f m=1
.ends
