v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
seslog_por.sch  Supply detector of the release timer
============================================================} -120 -190 0 0 0.4 0.4 {}
T {Reference branch} 100 -60 0 0 0.3 0.3 {}
T {diode of the local pfet mirror;\nsmall gate area, so PD settles in\na few us on 12.5 nA} 280 50 0 0 0.18 0.18 {layer=8}
T {four bias units in series: 12.5 nA,\nand no current at all until NG\ncomes up, so PD and the mirror\nstay off while the bias is dead} 280 250 0 0 0.18 0.18 {layer=8}
T {Threshold} 700 -60 0 0 0.3 0.3 {}
T {two copies of MRD: up to 25 nA,\ntwice the sink on X, so NM sits\nnear VDD once the threshold passes} 880 250 0 0 0.18 0.18 {layer=8}
T {conducts once VDD - NG exceeds its\nVsg at 12.5 nA; L = 0.5 and W = 4 put\nthe trip at 1.33 V at tt, 1.44 V at\nss_cold and 1.17 V at ff_hot} 880 450 0 0 0.18 0.18 {layer=8}
T {12.5 nA sink on X, the same four\nunits as the reference} 1480 50 0 0 0.18 0.18 {layer=8}
T {Hold state} 1900 -60 0 0 0.3 0.3 {}
T {pulls X to VSS in power-down, so\nthe inverter input never floats} 2080 50 0 0 0.18 0.18 {layer=8}
T {about 50 fF: holds X at VSS against\nleakage while no device is biased} 2080 330 0 0 0.18 0.18 {layer=8}
T {Outputs} 2500 -60 0 0 0.3 0.3 {}
T {L = 4 limits the crossbar current\nwhile X crosses on a slow ramp} 2680 50 0 0 0.18 0.18 {layer=8}
T {minimum inverter, only gates load\nPORB} 3180 50 0 0 0.18 0.18 {layer=8}
T {Estimated wire loads} 100 1100 0 0 0.3 0.3 {}
T {Kept until the cell is drawn.} 100 1134 0 0 0.18 0.18 {layer=8}
T {wire load estimates} 240 1320 0 0 0.18 0.18 {layer=8}
N 220 70 220 40 {}
N 220 130 220 160 {}
N 180 100 140 100 {}
N 220 100 260 100 {}
N 220 270 220 240 {}
N 220 330 220 360 {}
N 180 300 140 300 {}
N 220 300 260 300 {}
N 220 470 220 440 {}
N 220 530 220 560 {}
N 180 500 140 500 {}
N 220 500 260 500 {}
N 220 670 220 640 {}
N 220 730 220 760 {}
N 180 700 140 700 {}
N 220 700 260 700 {}
N 220 870 220 840 {}
N 220 930 220 960 {}
N 180 900 140 900 {}
N 220 900 260 900 {}
N 820 70 820 40 {}
N 820 130 820 160 {}
N 780 100 740 100 {}
N 820 100 860 100 {}
N 820 270 820 240 {}
N 820 330 820 360 {}
N 780 300 740 300 {}
N 820 300 860 300 {}
N 820 470 820 440 {}
N 820 530 820 560 {}
N 780 500 740 500 {}
N 820 500 860 500 {}
N 1420 70 1420 40 {}
N 1420 130 1420 160 {}
N 1380 100 1340 100 {}
N 1420 100 1460 100 {}
N 1420 270 1420 240 {}
N 1420 330 1420 360 {}
N 1380 300 1340 300 {}
N 1420 300 1460 300 {}
N 1420 470 1420 440 {}
N 1420 530 1420 560 {}
N 1380 500 1340 500 {}
N 1420 500 1460 500 {}
N 1420 670 1420 640 {}
N 1420 730 1420 760 {}
N 1380 700 1340 700 {}
N 1420 700 1460 700 {}
N 2020 70 2020 40 {}
N 2020 130 2020 160 {}
N 1980 100 1940 100 {}
N 2020 100 2060 100 {}
N 2000 350 2000 320 {}
N 2000 410 2000 440 {}
N 2620 70 2620 40 {}
N 2620 130 2620 160 {}
N 2580 100 2540 100 {}
N 2620 100 2660 100 {}
N 2620 270 2620 240 {}
N 2620 330 2620 360 {}
N 2580 300 2540 300 {}
N 2620 300 2660 300 {}
N 3120 70 3120 40 {}
N 3120 130 3120 160 {}
N 3080 100 3040 100 {}
N 3120 100 3160 100 {}
N 3120 270 3120 240 {}
N 3120 330 3120 360 {}
N 3080 300 3040 300 {}
N 3120 300 3160 300 {}
N 200 1210 200 1180 {}
N 200 1270 200 1300 {}
N 500 1210 500 1180 {}
N 500 1270 500 1300 {}
N 800 1210 800 1180 {}
N 800 1270 800 1300 {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 80 0 0 {name=p3 lab=NG}
C {devices/ipin.sym} -100 120 0 0 {name=p4 lab=ONB}
C {devices/opin.sym} -100 160 0 0 {name=p5 lab=POR}
C {devices/opin.sym} -100 200 0 0 {name=p6 lab=PORB}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MRD
W=1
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
C {devices/lab_pin.sym} 220 40 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 160 0 1 {name=l2 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 140 100 0 0 {name=l3 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 260 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MRA1
W=2
L=20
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
C {devices/lab_pin.sym} 220 240 0 1 {name=l5 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 360 0 1 {name=l6 sig_type=std_logic lab=RA1}
C {devices/lab_pin.sym} 140 300 0 0 {name=l7 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 260 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MRA2
W=2
L=20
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
C {devices/lab_pin.sym} 220 440 0 1 {name=l9 sig_type=std_logic lab=RA1}
C {devices/lab_pin.sym} 220 560 0 1 {name=l10 sig_type=std_logic lab=RA2}
C {devices/lab_pin.sym} 140 500 0 0 {name=l11 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 260 500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MRA3
W=2
L=20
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
C {devices/lab_pin.sym} 220 640 0 1 {name=l13 sig_type=std_logic lab=RA2}
C {devices/lab_pin.sym} 220 760 0 1 {name=l14 sig_type=std_logic lab=RA3}
C {devices/lab_pin.sym} 140 700 0 0 {name=l15 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 260 700 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MRA4
W=2
L=20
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
C {devices/lab_pin.sym} 220 840 0 1 {name=l17 sig_type=std_logic lab=RA3}
C {devices/lab_pin.sym} 220 960 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 900 0 0 {name=l19 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 260 900 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MRM1
W=1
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
C {devices/lab_pin.sym} 820 40 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 160 0 1 {name=l22 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 740 100 0 0 {name=l23 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 860 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MRM2
W=1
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
C {devices/lab_pin.sym} 820 240 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 360 0 1 {name=l26 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 740 300 0 0 {name=l27 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 860 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MTH
W=4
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
C {devices/lab_pin.sym} 820 440 0 1 {name=l29 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 820 560 0 1 {name=l30 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 740 500 0 0 {name=l31 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 860 500 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MSA1
W=2
L=20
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
C {devices/lab_pin.sym} 1420 40 0 1 {name=l33 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l34 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l35 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MSA2
W=2
L=20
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
C {devices/lab_pin.sym} 1420 240 0 1 {name=l37 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 1420 360 0 1 {name=l38 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l39 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MSA3
W=2
L=20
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
C {devices/lab_pin.sym} 1420 440 0 1 {name=l41 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l42 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 1340 500 0 0 {name=l43 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MSA4
W=2
L=20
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
C {devices/lab_pin.sym} 1420 640 0 1 {name=l45 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 1420 760 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l47 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1460 700 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MPX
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
C {devices/lab_pin.sym} 2020 40 0 1 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 100 0 0 {name=l51 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 2060 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 380 0 0 {name=CX
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 2000 320 0 1 {name=l53 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2000 440 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MI1P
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
C {devices/lab_pin.sym} 2620 40 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l56 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 2540 100 0 0 {name=l57 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2660 100 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MI1N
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
C {devices/lab_pin.sym} 2620 240 0 1 {name=l59 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 2620 360 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l61 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2660 300 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 100 0 0 {name=MI2P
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
C {devices/lab_pin.sym} 3120 40 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3120 160 0 1 {name=l64 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 3040 100 0 0 {name=l65 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 3160 100 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=MI2N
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
C {devices/lab_pin.sym} 3120 240 0 1 {name=l67 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 3120 360 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3040 300 0 0 {name=l69 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 3160 300 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 1240 0 0 {name=CXW
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1180 0 1 {name=l71 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 200 1300 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 500 1240 0 0 {name=CPOR
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1180 0 1 {name=l73 sig_type=std_logic lab=POR}
C {devices/lab_pin.sym} 500 1300 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 1240 0 0 {name=CPORB
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1180 0 1 {name=l75 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l76 sig_type=std_logic lab=VSS}
