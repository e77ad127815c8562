* Hand-written reference netlist of the four analog leaf cells
.subckt seslog_logcell VDD VSS VG SA SB OUT T1 T2 T3 T4
XMA VSS VG SA VDD sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 nrd=0.00029 nrs=0.00029 sa=0 sb=0 sd=0 mult=1 m=1
XMB VSS VG SB VDD sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 nrd=0.00029 nrs=0.00029 sa=0 sb=0 sd=0 mult=1 m=1
XMK1A OUT SA SC1A VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XMK1B MR1 SB SC1B VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XMI1A SC1A SA SS1A VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMI1B SC1B SB SS1B VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMD1A SS1A SS1A T1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMD1B SS1B SS1B T1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XML1B MR1 MR1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XML1A OUT MR1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMK2A OUT SA SC2A VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XMK2B MR2 SB SC2B VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XMI2A SC2A SA SS2A VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMI2B SC2B SB SS2B VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMD2A SS2A SS2A T2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMD2B SS2B SS2B T2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XML2B MR2 MR2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XML2A OUT MR2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMK3A OUT SA SC3A VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XMK3B MR3 SB SC3B VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XMI3A SC3A SA SS3A VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMI3B SC3B SB SS3B VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMD3A SS3A SS3A T3 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMD3B SS3B SS3B T3 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XML3B MR3 MR3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XML3A OUT MR3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XMK4A OUT SA SC4A VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XMK4B MR4 SB SC4B VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
XMI4A SC4A SA SS4A VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMI4B SC4B SB SS4B VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMD4A SS4A SS4A T4 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMD4B SS4B SS4B T4 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XML4B MR4 MR4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
XML4A OUT MR4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt seslog_inmirror VDD VSS IIN OUT VCP ON
XMM1 N1 IIN VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMC1 IIN VCP N1 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMM2 N2 IIN VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMC2 OUT VCPO N2 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMSN VCPO ON VCP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMSP VCPO ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
CIIN IIN VSS 20f
CN1 N1 VSS 5f
CN2 N2 VSS 5f
.ends

.subckt seslog_outstage VDD VC FB IOUT VCP ON
XMC NC VC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMCC FB VCP NC VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMOUT NO VC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMOC IOUT VCP NO VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMPU VC ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XCC VC VDD sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
CVC VC VDD 20f
CNC NC VDD 5f
CNO NO VDD 5f
.ends

.subckt seslog_bias VDD VSS IREF VG VCP IX IW TL1 TL2 TL3 TL4 TA1 TA2 TA3 TA4 ON ONB U1 U2
XMSR NG ON IREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMN0A NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMN0B NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPDN NG ONB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTL1 DTL1 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTL1 TL1 ON DTL1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTL2 DTL2 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTL2 TL2 U1 DTL2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTL3 DTL3 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTL3 TL3 U2 DTL3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTL4 DTL4 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTL4 TL4 U2 DTL4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTA1 DTA1 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTA1 TA1 ON DTA1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTA2 DTA2 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTA2 TA2 ON DTA2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTA3 DTA3 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTA3 TA3 ON DTA3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUTA4 DTA4 NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSTA4 TA4 ON DTA4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUPA DP NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMUPB DP NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSPT PG ON DP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMP0 NP0 PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMP0C PG VCP NP0 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMPUP PG ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPX NPX PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMPXC NQX VCP NPX VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMSX IX ONB NQX VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPW NPW PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMPWC NQW VCP NPW VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMSW IW ONB NQW VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPG NPG PG VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMPGC NQG VCP NPG VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMSG VG ONB NQG VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMNG VG VG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=1 nf=1 ad=1 as=1 pd=4 ps=4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPDG VG ONB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMUC DC NG VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMSC VCP ON DC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMCP VCP VCP NCP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3 nf=1 ad=1 as=1 pd=4 ps=4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMSCP NCP ONB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPDC VCP ONB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
CNG NG VSS 50f
CPG PG VSS 50f
CVCP VCP VSS 50f
CVG VG VSS 20f
.ends
