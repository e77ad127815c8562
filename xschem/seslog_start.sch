v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
seslog_start.sch  Release timer of the output switch
============================================================} -120 -190 0 0 0.4 0.4 {}
T {Timer} 100 -60 0 0 0.3 0.3 {}
T {holds TMR at VDD in power-down,
standard threshold for pA at 70 C} 280 50 0 0 0.18 0.18 {layer=8}
T {1.1 pF: release near 115 us after
EN at tt in the macro, whose bias
takes about 15 us to come up} 240 380 0 0 0.18 0.18 {layer=8}
T {Crossing detector} 600 -60 0 0 0.3 0.3 {}
T {L = 4 limits the crossbar pulse
on the slow ramp, 0.8 uA at tt} 720 50 0 0 0.18 0.18 {layer=8}
T {equal widths put Vm 1.0 to 1.25 V
under VDD at every corner} 720 350 0 0 0.18 0.18 {layer=8}
T {Release latch} 1100 -60 0 0 0.3 0.3 {}
T {NOR of ONB, POR and RUNBI drives
RUNI, L = 0.5 for pA leakage} 1180 50 0 0 0.18 0.18 {layer=8}
T {minimum width, only gates load
the latch nodes} 1180 450 0 0 0.18 0.18 {layer=8}
T {NOR of DET and RUNI drives RUNBI} 1880 50 0 0 0.18 0.18 {layer=8}
T {Output drivers} 2500 -60 0 0 0.3 0.3 {}
T {L = 15 with 1 pF gives RUNB a
0.5 us fall, so the switch gate
charge reaches IOUT as nA, not as
a spike. L = 20 stalls the ss transient} 2680 50 0 0 0.18 0.18 {layer=8}
T {1 pF edge load} 2940 380 0 0 0.18 0.18 {layer=8}
T {L = 15 pull-up against an L = 4 nfet
puts the threshold low, so RUN
rises only once RUNB is down} 3380 50 0 0 0.18 0.18 {layer=8}
T {1 pF spreads the gate charge of
the steering switch over 2 us} 3640 380 0 0 0.18 0.18 {layer=8}
T {Estimated wire loads} 100 700 0 0 0.3 0.3 {}
T {Kept until the cell is drawn.} 100 734 0 0 0.18 0.18 {layer=8}
T {wire load estimate} 240 840 0 0 0.18 0.18 {layer=8}
T {latch nodes, wire load estimate; without them a
long time step let the transient jump the latch} 840 840 0 0 0.18 0.18 {layer=8}
T {Power-on clear} 4000 -60 0 0 0.3 0.3 {}
T {POR in series with the NOR's
pull-up, so the latch cannot set
while the supply detector holds} 4180 50 0 0 0.18 0.18 {layer=8}
T {POR clears RUNI like ONB} 4180 250 0 0 0.18 0.18 {layer=8}
T {precharges TMR while the supply
detector holds; MPR alone is off
when EN is high during a ramp} 4180 450 0 0 0.18 0.18 {layer=8}
N 220 -230 220 -260 {}
N 220 -170 220 -140 {}
N 180 -200 150 -200 {}
N 220 -200 260 -200 {}
N 220 70 220 40 {}
N 220 130 220 160 {}
N 180 100 140 100 {}
N 220 100 260 100 {}
N 200 370 200 340 {}
N 200 430 200 460 {}
N 660 70 660 40 {}
N 660 130 660 160 {}
N 620 100 580 100 {}
N 660 100 700 100 {}
N 660 370 660 340 {}
N 660 430 660 460 {}
N 620 400 580 400 {}
N 660 400 700 400 {}
N 1120 70 1120 40 {}
N 1120 130 1120 160 {}
N 1080 100 1040 100 {}
N 1120 100 1160 100 {}
N 1120 270 1120 240 {}
N 1120 330 1120 360 {}
N 1080 300 1040 300 {}
N 1120 300 1160 300 {}
N 1120 470 1120 440 {}
N 1120 530 1120 560 {}
N 1080 500 1040 500 {}
N 1120 500 1160 500 {}
N 1420 470 1420 440 {}
N 1420 530 1420 560 {}
N 1380 500 1340 500 {}
N 1420 500 1460 500 {}
N 1820 70 1820 40 {}
N 1820 130 1820 160 {}
N 1780 100 1740 100 {}
N 1820 100 1860 100 {}
N 1820 270 1820 240 {}
N 1820 330 1820 360 {}
N 1780 300 1740 300 {}
N 1820 300 1860 300 {}
N 1820 470 1820 440 {}
N 1820 530 1820 560 {}
N 1780 500 1740 500 {}
N 1820 500 1860 500 {}
N 2120 470 2120 440 {}
N 2120 530 2120 560 {}
N 2080 500 2040 500 {}
N 2120 500 2160 500 {}
N 2620 70 2620 40 {}
N 2620 130 2620 160 {}
N 2580 100 2540 100 {}
N 2620 100 2660 100 {}
N 2620 370 2620 340 {}
N 2620 430 2620 460 {}
N 2580 400 2540 400 {}
N 2620 400 2660 400 {}
N 2900 370 2900 340 {}
N 2900 430 2900 460 {}
N 3320 70 3320 40 {}
N 3320 130 3320 160 {}
N 3280 100 3240 100 {}
N 3320 100 3360 100 {}
N 3320 470 3320 440 {}
N 3320 530 3320 560 {}
N 3280 500 3240 500 {}
N 3320 500 3360 500 {}
N 3600 370 3600 340 {}
N 3600 430 3600 460 {}
N 200 830 200 800 {}
N 200 890 200 920 {}
N 500 830 500 800 {}
N 500 890 500 920 {}
N 800 830 800 800 {}
N 800 890 800 920 {}
N 1100 830 1100 800 {}
N 1100 890 1100 920 {}
N 4120 70 4120 40 {}
N 4120 130 4120 160 {}
N 4080 100 4040 100 {}
N 4120 100 4160 100 {}
N 4120 270 4120 240 {}
N 4120 330 4120 360 {}
N 4080 300 4040 300 {}
N 4120 300 4160 300 {}
N 4120 470 4120 440 {}
N 4120 530 4120 560 {}
N 4080 500 4040 500 {}
N 4120 500 4160 500 {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -100 80 0 0 {name=p3 lab=TT}
C {devices/ipin.sym} -100 100 0 0 {name=p9 lab=NG}
C {devices/ipin.sym} -100 120 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} -100 160 0 0 {name=p5 lab=ONB}
C {devices/opin.sym} -100 200 0 0 {name=p6 lab=RUN}
C {devices/opin.sym} -100 240 0 0 {name=p7 lab=RUNB}
C {devices/ipin.sym} -100 280 0 0 {name=p10 lab=POR}
C {devices/ipin.sym} -100 320 0 0 {name=p11 lab=PORB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MCL
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l91 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 150 -200 0 0 {name=l92 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {clamps TMR near 0.25 V, under the
detector's threshold, so the bias unit
on TT stays saturated (its collapse
into triode kicked NG and every tail),
and so that the released state is the
only DC solution with EN high} 280 -250 0 0 0.18 0.18 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPR
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 40 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 160 0 1 {name=l2 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 140 100 0 0 {name=l3 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 260 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=TMR
model=cap_mim_m3_1
W=23
L=23
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 340 0 1 {name=l5 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 200 460 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 100 0 0 {name=MIP
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 40 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 160 0 1 {name=l8 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 580 100 0 0 {name=l9 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 700 100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MIN
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 340 0 1 {name=l11 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 660 460 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l13 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 700 400 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MAP1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l15 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l16 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l17 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MAP2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 240 0 1 {name=l19 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1120 360 0 1 {name=l20 sig_type=std_logic lab=RUNI}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l21 sig_type=std_logic lab=RUNBI}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MAN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l23 sig_type=std_logic lab=RUNI}
C {devices/lab_pin.sym} 1120 560 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 500 0 0 {name=l25 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MAN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l27 sig_type=std_logic lab=RUNI}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l29 sig_type=std_logic lab=RUNBI}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MBP1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 40 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l32 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l33 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1860 100 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MBP2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l35 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1820 360 0 1 {name=l36 sig_type=std_logic lab=RUNBI}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l37 sig_type=std_logic lab=RUNI}
C {devices/lab_pin.sym} 1860 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MBN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l39 sig_type=std_logic lab=RUNBI}
C {devices/lab_pin.sym} 1820 560 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 500 0 0 {name=l41 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1860 500 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MBN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l43 sig_type=std_logic lab=RUNBI}
C {devices/lab_pin.sym} 2120 560 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 500 0 0 {name=l45 sig_type=std_logic lab=RUNI}
C {devices/lab_pin.sym} 2160 500 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MOP
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 40 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l48 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 2540 100 0 0 {name=l49 sig_type=std_logic lab=RUNI}
C {devices/lab_pin.sym} 2660 100 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MON
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 340 0 1 {name=l51 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 2620 460 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 400 0 0 {name=l53 sig_type=std_logic lab=RUNI}
C {devices/lab_pin.sym} 2660 400 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 400 0 0 {name=CRB
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 2900 340 0 1 {name=l55 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 2900 460 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 100 0 0 {name=MRP
W=0.42
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 40 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3320 160 0 1 {name=l58 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 3240 100 0 0 {name=l59 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 3360 100 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 500 0 0 {name=MRN
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 440 0 1 {name=l61 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 3320 560 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3240 500 0 0 {name=l63 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 3360 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 400 0 0 {name=CR
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 3600 340 0 1 {name=l65 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 3600 460 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 860 0 0 {name=CTT
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 800 0 1 {name=l67 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 200 920 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 500 860 0 0 {name=CRUNB
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 800 0 1 {name=l69 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 500 920 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 860 0 0 {name=CRUNI
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 800 0 1 {name=l94 sig_type=std_logic lab=RUNI}
C {devices/lab_pin.sym} 800 920 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 860 0 0 {name=CRUNBI
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 800 0 1 {name=l96 sig_type=std_logic lab=RUNBI}
C {devices/lab_pin.sym} 1100 920 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 100 0 0 {name=MAP0
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 40 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4120 160 0 1 {name=l101 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 4040 100 0 0 {name=l102 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 4160 100 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4100 300 0 0 {name=MAN0
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 240 0 1 {name=l104 sig_type=std_logic lab=RUNI}
C {devices/lab_pin.sym} 4120 360 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4040 300 0 0 {name=l106 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 4160 300 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 500 0 0 {name=MPP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 440 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4120 560 0 1 {name=l109 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 4040 500 0 0 {name=l110 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 4160 500 0 1 {name=l111 sig_type=std_logic lab=VDD}
