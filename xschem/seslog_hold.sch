v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
seslog_hold.sch  Output hold through a change of alpha
============================================================} -120 -560 0 0 0.4 0.4 {}
T {Ports} -140 -60 0 0 0.3 0.3 {}
T {Edge of ASEL1} 200 -360 0 0 0.3 0.3 {}
T {small inverters; L = 0.25 keeps
the off pfet under 2 pA at ff_hot,
where L = 0.15 leaks 4 nA a um} 260 80 0 0 0.18 0.18 {layer=8}
T {L = 8 into 0.2 pF: D follows the
pin 0.1 to 0.3 us late, long
enough to charge CH} 580 80 0 0 0.18 0.18 {layer=8}
T {W = 4 pairs: a rising pin through
MR, a falling one through MF,
charge CH past the detector's
threshold within 10 ns} 1260 80 0 0 0.18 0.18 {layer=8}
T {Edge of ASEL0} 200 340 0 0 0.3 0.3 {}
T {Hold timer} 1900 -360 0 0 0.3 0.3 {}
T {enables the pull-up only after
the release, so no hold starts at
power-up, wake-up or in power-down} 1960 -310 0 0 0.18 0.18 {layer=8}
T {1.1 pF: about 100 us of hold at tt} 2160 190 0 0 0.18 0.18 {layer=8}
T {clamps CH near 0.2 V, under the
detector's threshold, so the sink
stays saturated} 2380 -310 0 0 0.18 0.18 {layer=8}
T {holds CH at VSS until the release} 2380 190 0 0 0.18 0.18 {layer=8}
T {four 50 nA units in series, 12.5 nA;
W/L = 1/10: 0.5/5 ran 50 % long at
ss, 2/20 loaded NG and slowed wake-up} 2680 500 0 0 0.18 0.18 {layer=8}
T {Detector and drivers} 2900 -360 0 0 0.3 0.3 {}
T {L = 1: the crossbar current on the
slow ramp stays near 10 uA} 2960 80 0 0 0.18 0.18 {layer=8}
T {W = 2 opens the switch within a
few ns of CH rising} 3260 -310 0 0 0.18 0.18 {layer=8}
T {HOLD falls at 12.5 nA (1/10 units)
through MHN
into about 0.1 pF, so the switch
closes over several us; the clamp
MHC keeps the units saturated, and
NG takes no kick when HOLD lands} 3560 600 0 0 0.18 0.18 {layer=8}
T {holds HOLD low until the release} 3880 180 0 0 0.18 0.18 {layer=8}
T {4 x 4 um sets the closing ramp} 4060 290 0 0 0.18 0.18 {layer=8}
T {L = 15 pull-up: HOLDB rises only
once HOLD is low, so the nfet of
the switch closes after the pfet;
W = 1 pull-down follows the opening} 4360 80 0 0 0.18 0.18 {layer=8}
T {Estimated wire loads} 200 1300 0 0 0.3 0.3 {}
T {Kept until the cell is drawn. HOLD
and HOLDB run to seslog_outstage.} 200 1334 0 0 0.18 0.18 {layer=8}
N 220 -230 220 -260 {}
N 220 -170 220 -140 {}
N 180 -200 140 -200 {}
N 220 -200 260 -200 {}
N 220 -30 220 -60 {}
N 220 30 220 60 {}
N 180 0 140 0 {}
N 220 0 260 0 {}
N 520 -230 520 -260 {}
N 520 -170 520 -140 {}
N 480 -200 440 -200 {}
N 520 -200 560 -200 {}
N 520 -30 520 -60 {}
N 520 30 520 60 {}
N 480 0 440 0 {}
N 520 0 560 0 {}
N 660 -130 660 -160 {}
N 660 -70 660 -40 {}
N 920 -230 920 -260 {}
N 920 -170 920 -140 {}
N 880 -200 840 -200 {}
N 920 -200 960 -200 {}
N 920 -30 920 -60 {}
N 920 30 920 60 {}
N 880 0 840 0 {}
N 920 0 960 0 {}
N 1220 -230 1220 -260 {}
N 1220 -170 1220 -140 {}
N 1180 -200 1140 -200 {}
N 1220 -200 1260 -200 {}
N 1220 -30 1220 -60 {}
N 1220 30 1220 60 {}
N 1180 0 1140 0 {}
N 1220 0 1260 0 {}
N 1520 -230 1520 -260 {}
N 1520 -170 1520 -140 {}
N 1480 -200 1440 -200 {}
N 1520 -200 1560 -200 {}
N 1520 -30 1520 -60 {}
N 1520 30 1520 60 {}
N 1480 0 1440 0 {}
N 1520 0 1560 0 {}
N 220 470 220 440 {}
N 220 530 220 560 {}
N 180 500 140 500 {}
N 220 500 260 500 {}
N 220 670 220 640 {}
N 220 730 220 760 {}
N 180 700 140 700 {}
N 220 700 260 700 {}
N 520 470 520 440 {}
N 520 530 520 560 {}
N 480 500 440 500 {}
N 520 500 560 500 {}
N 520 670 520 640 {}
N 520 730 520 760 {}
N 480 700 440 700 {}
N 520 700 560 700 {}
N 660 570 660 540 {}
N 660 630 660 660 {}
N 920 470 920 440 {}
N 920 530 920 560 {}
N 880 500 840 500 {}
N 920 500 960 500 {}
N 920 670 920 640 {}
N 920 730 920 760 {}
N 880 700 840 700 {}
N 920 700 960 700 {}
N 1220 470 1220 440 {}
N 1220 530 1220 560 {}
N 1180 500 1140 500 {}
N 1220 500 1260 500 {}
N 1220 670 1220 640 {}
N 1220 730 1220 760 {}
N 1180 700 1140 700 {}
N 1220 700 1260 700 {}
N 1520 470 1520 440 {}
N 1520 530 1520 560 {}
N 1480 500 1440 500 {}
N 1520 500 1560 500 {}
N 1520 670 1520 640 {}
N 1520 730 1520 760 {}
N 1480 700 1440 700 {}
N 1520 700 1560 700 {}
N 1920 -230 1920 -260 {}
N 1920 -170 1920 -140 {}
N 1880 -200 1840 -200 {}
N 1920 -200 1960 -200 {}
N 2100 70 2100 40 {}
N 2100 130 2100 160 {}
N 2320 -230 2320 -260 {}
N 2320 -170 2320 -140 {}
N 2280 -200 2240 -200 {}
N 2320 -200 2360 -200 {}
N 2320 70 2320 40 {}
N 2320 130 2320 160 {}
N 2280 100 2240 100 {}
N 2320 100 2360 100 {}
N 2620 -230 2620 -260 {}
N 2620 -170 2620 -140 {}
N 2580 -200 2540 -200 {}
N 2620 -200 2660 -200 {}
N 2620 -30 2620 -60 {}
N 2620 30 2620 60 {}
N 2580 0 2540 0 {}
N 2620 0 2660 0 {}
N 2620 170 2620 140 {}
N 2620 230 2620 260 {}
N 2580 200 2540 200 {}
N 2620 200 2660 200 {}
N 2620 370 2620 340 {}
N 2620 430 2620 460 {}
N 2580 400 2540 400 {}
N 2620 400 2660 400 {}
N 2920 -230 2920 -260 {}
N 2920 -170 2920 -140 {}
N 2880 -200 2840 -200 {}
N 2920 -200 2960 -200 {}
N 2920 -30 2920 -60 {}
N 2920 30 2920 60 {}
N 2880 0 2840 0 {}
N 2920 0 2960 0 {}
N 3220 -230 3220 -260 {}
N 3220 -170 3220 -140 {}
N 3180 -200 3140 -200 {}
N 3220 -200 3260 -200 {}
N 3220 -30 3220 -60 {}
N 3220 30 3220 60 {}
N 3180 0 3140 0 {}
N 3220 0 3260 0 {}
N 3520 -230 3520 -260 {}
N 3520 -170 3520 -140 {}
N 3480 -200 3440 -200 {}
N 3520 -200 3560 -200 {}
N 3520 -30 3520 -60 {}
N 3520 30 3520 60 {}
N 3480 0 3440 0 {}
N 3520 0 3560 0 {}
N 3520 170 3520 140 {}
N 3520 230 3520 260 {}
N 3480 200 3440 200 {}
N 3520 200 3560 200 {}
N 3520 370 3520 340 {}
N 3520 430 3520 460 {}
N 3480 400 3440 400 {}
N 3520 400 3560 400 {}
N 3820 -230 3820 -260 {}
N 3820 -170 3820 -140 {}
N 3780 -200 3740 -200 {}
N 3820 -200 3860 -200 {}
N 3820 70 3820 40 {}
N 3820 130 3820 160 {}
N 3780 100 3740 100 {}
N 3820 100 3860 100 {}
N 4000 170 4000 140 {}
N 4000 230 4000 260 {}
N 4320 -230 4320 -260 {}
N 4320 -170 4320 -140 {}
N 4280 -200 4240 -200 {}
N 4320 -200 4360 -200 {}
N 4320 -30 4320 -60 {}
N 4320 30 4320 60 {}
N 4280 0 4240 0 {}
N 4320 0 4360 0 {}
N 300 1450 300 1420 {}
N 300 1510 300 1540 {}
N 500 1450 500 1420 {}
N 500 1510 500 1540 {}
N 700 1450 700 1420 {}
N 700 1510 700 1540 {}
N 900 1450 900 1420 {}
N 900 1510 900 1540 {}
N 1100 1450 1100 1420 {}
N 1100 1510 1100 1540 {}
N 1300 1450 1300 1420 {}
N 1300 1510 1300 1540 {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 80 0 0 {name=p3 lab=ASEL1}
C {devices/ipin.sym} -100 120 0 0 {name=p4 lab=ASEL0}
C {devices/ipin.sym} -100 160 0 0 {name=p5 lab=NG}
C {devices/ipin.sym} -100 200 0 0 {name=p6 lab=RUNB}
C {devices/opin.sym} -100 240 0 0 {name=p7 lab=HOLD}
C {devices/opin.sym} -100 280 0 0 {name=p8 lab=HOLDB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MI1P
W=1
L=0.25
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
C {devices/lab_pin.sym} 220 -260 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l2 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l3 sig_type=std_logic lab=ASEL1}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MI1N
W=0.42
L=0.25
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
C {devices/lab_pin.sym} 220 -60 0 1 {name=l5 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 220 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 0 0 0 {name=l7 sig_type=std_logic lab=ASEL1}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MD1P
W=0.42
L=8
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
C {devices/lab_pin.sym} 520 -260 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l10 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l11 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MD1N
W=0.42
L=8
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
C {devices/lab_pin.sym} 520 -60 0 1 {name=l13 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 520 60 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l15 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 560 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -100 0 0 {name=CD1
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 -160 0 1 {name=l17 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 660 -40 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=ME1P
W=1
L=0.25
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
C {devices/lab_pin.sym} 920 -260 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -140 0 1 {name=l20 sig_type=std_logic lab=D1B}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l21 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=ME1N
W=0.42
L=0.25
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
C {devices/lab_pin.sym} 920 -60 0 1 {name=l23 sig_type=std_logic lab=D1B}
C {devices/lab_pin.sym} 920 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 0 0 0 {name=l25 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 960 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MR1A
W=4
L=0.25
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
C {devices/lab_pin.sym} 1220 -260 0 1 {name=l27 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l28 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l29 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MR1B
W=4
L=0.25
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
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l31 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l32 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l33 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MF1A
W=4
L=0.25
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
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l35 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l36 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l37 sig_type=std_logic lab=ASEL1}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MF1B
W=4
L=0.25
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
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l39 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1520 60 0 1 {name=l40 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l41 sig_type=std_logic lab=D1B}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MI0P
W=1
L=0.25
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
C {devices/lab_pin.sym} 220 440 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 560 0 1 {name=l44 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 140 500 0 0 {name=l45 sig_type=std_logic lab=ASEL0}
C {devices/lab_pin.sym} 260 500 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MI0N
W=0.42
L=0.25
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
C {devices/lab_pin.sym} 220 640 0 1 {name=l47 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 220 760 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 700 0 0 {name=l49 sig_type=std_logic lab=ASEL0}
C {devices/lab_pin.sym} 260 700 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MD0P
W=0.42
L=8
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
C {devices/lab_pin.sym} 520 440 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 560 0 1 {name=l52 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 440 500 0 0 {name=l53 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 560 500 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MD0N
W=0.42
L=8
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
C {devices/lab_pin.sym} 520 640 0 1 {name=l55 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 520 760 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 700 0 0 {name=l57 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 560 700 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 600 0 0 {name=CD0
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 540 0 1 {name=l59 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 660 660 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=ME0P
W=1
L=0.25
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
C {devices/lab_pin.sym} 920 440 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 560 0 1 {name=l62 sig_type=std_logic lab=D0B}
C {devices/lab_pin.sym} 840 500 0 0 {name=l63 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 960 500 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=ME0N
W=0.42
L=0.25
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
C {devices/lab_pin.sym} 920 640 0 1 {name=l65 sig_type=std_logic lab=D0B}
C {devices/lab_pin.sym} 920 760 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 700 0 0 {name=l67 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 960 700 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MR0A
W=4
L=0.25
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
C {devices/lab_pin.sym} 1220 440 0 1 {name=l69 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l70 sig_type=std_logic lab=R0}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l71 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 1260 500 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MR0B
W=4
L=0.25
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
C {devices/lab_pin.sym} 1220 640 0 1 {name=l73 sig_type=std_logic lab=R0}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l74 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l75 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1260 700 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MF0A
W=4
L=0.25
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
C {devices/lab_pin.sym} 1520 440 0 1 {name=l77 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1520 560 0 1 {name=l78 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 1440 500 0 0 {name=l79 sig_type=std_logic lab=ASEL0}
C {devices/lab_pin.sym} 1560 500 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MF0B
W=4
L=0.25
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
C {devices/lab_pin.sym} 1520 640 0 1 {name=l81 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 1520 760 0 1 {name=l82 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1440 700 0 0 {name=l83 sig_type=std_logic lab=D0B}
C {devices/lab_pin.sym} 1560 700 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=MEN
W=4
L=0.25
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
C {devices/lab_pin.sym} 1920 -260 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -140 0 1 {name=l86 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l87 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 1960 -200 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=CH
model=cap_mim_m3_1
W=23
L=23
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 2100 40 0 1 {name=l89 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 2100 160 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -200 0 0 {name=MCL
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
C {devices/lab_pin.sym} 2320 -260 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 -140 0 1 {name=l92 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 2240 -200 0 0 {name=l93 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2360 -200 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MRS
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 40 0 1 {name=l95 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 100 0 0 {name=l97 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 2360 100 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=MS1
W=1
L=10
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
C {devices/lab_pin.sym} 2620 -260 0 1 {name=l99 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 2620 -140 0 1 {name=l100 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2540 -200 0 0 {name=l101 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2660 -200 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MS2
W=1
L=10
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
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l103 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2620 60 0 1 {name=l104 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l105 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MS3
W=1
L=10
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
C {devices/lab_pin.sym} 2620 140 0 1 {name=l107 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 2620 260 0 1 {name=l108 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 2540 200 0 0 {name=l109 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2660 200 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MS4
W=1
L=10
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
C {devices/lab_pin.sym} 2620 340 0 1 {name=l111 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 2620 460 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 400 0 0 {name=l113 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2660 400 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=MDP
W=0.42
L=1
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
C {devices/lab_pin.sym} 2920 -260 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 -140 0 1 {name=l116 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 2840 -200 0 0 {name=l117 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 2960 -200 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MDN
W=0.42
L=1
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
C {devices/lab_pin.sym} 2920 -60 0 1 {name=l119 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 2920 60 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l121 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MHP
W=2
L=0.25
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
C {devices/lab_pin.sym} 3220 -260 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3220 -140 0 1 {name=l124 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 3140 -200 0 0 {name=l125 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 3260 -200 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MHN
W=0.42
L=0.25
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
C {devices/lab_pin.sym} 3220 -60 0 1 {name=l127 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 3220 60 0 1 {name=l128 sig_type=std_logic lab=HS}
C {devices/lab_pin.sym} 3140 0 0 0 {name=l129 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 3260 0 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -200 0 0 {name=MHS1
W=1
L=10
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
C {devices/lab_pin.sym} 3520 -260 0 1 {name=l131 sig_type=std_logic lab=HS}
C {devices/lab_pin.sym} 3520 -140 0 1 {name=l132 sig_type=std_logic lab=HS1}
C {devices/lab_pin.sym} 3440 -200 0 0 {name=l133 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3560 -200 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MHS2
W=1
L=10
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
C {devices/lab_pin.sym} 3520 -60 0 1 {name=l135 sig_type=std_logic lab=HS1}
C {devices/lab_pin.sym} 3520 60 0 1 {name=l136 sig_type=std_logic lab=HS2}
C {devices/lab_pin.sym} 3440 0 0 0 {name=l137 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3560 0 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MHS3
W=1
L=10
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
C {devices/lab_pin.sym} 3520 140 0 1 {name=l139 sig_type=std_logic lab=HS2}
C {devices/lab_pin.sym} 3520 260 0 1 {name=l140 sig_type=std_logic lab=HS3}
C {devices/lab_pin.sym} 3440 200 0 0 {name=l141 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3560 200 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=MHS4
W=1
L=10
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
C {devices/lab_pin.sym} 3520 340 0 1 {name=l143 sig_type=std_logic lab=HS3}
C {devices/lab_pin.sym} 3520 460 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3440 400 0 0 {name=l145 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3560 400 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -200 0 0 {name=MHC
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
C {devices/lab_pin.sym} 3820 -260 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 -140 0 1 {name=l148 sig_type=std_logic lab=HS}
C {devices/lab_pin.sym} 3740 -200 0 0 {name=l149 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 3860 -200 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=MHD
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 40 0 1 {name=l151 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 3820 160 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3740 100 0 0 {name=l153 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 3860 100 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 200 0 0 {name=CHR
model=cap_mim_m3_1
W=4
L=4
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 4000 140 0 1 {name=l155 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 4000 260 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -200 0 0 {name=MBP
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
C {devices/lab_pin.sym} 4320 -260 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4320 -140 0 1 {name=l158 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 4240 -200 0 0 {name=l159 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 4360 -200 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 0 0 0 {name=MBN
W=1
L=0.25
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
C {devices/lab_pin.sym} 4320 -60 0 1 {name=l161 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 4320 60 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4240 0 0 0 {name=l163 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 4360 0 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 300 1480 0 0 {name=CCHW
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1420 0 1 {name=l165 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 300 1540 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 500 1480 0 0 {name=CD1W
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1420 0 1 {name=l167 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 500 1540 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 1480 0 0 {name=CD0W
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 1420 0 1 {name=l169 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 700 1540 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 1480 0 0 {name=CDETW
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1420 0 1 {name=l171 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 900 1540 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 1480 0 0 {name=CHOLDW
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 1420 0 1 {name=l173 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1100 1540 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 1480 0 0 {name=CHOLDBW
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 1420 0 1 {name=l175 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 1300 1540 0 1 {name=l176 sig_type=std_logic lab=VSS}
