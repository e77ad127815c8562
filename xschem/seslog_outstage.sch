v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
seslog_outstage.sch  Level-shifted output stage and output mute
============================================================} -120 -330 0 0 0.4 0.4 {}
T {Level shift} 0 -220 0 0 0.3 0.3 {}
T {source follower in its own p-well,\nbody at source; Vgs of 0.34 V at\n200 nA centres VC in its window} 180 -150 0 0 0.18 0.18 {layer=8}
T {pulls TF to VDD in power-down,\nso Mc and Mout are off} 180 60 0 0 0.18 0.18 {layer=8}
T {Compensation and power-down} 500 -220 0 0 0.3 0.3 {}
T {4.4 pF; VC no longer carries the\ngate area of Mc and Mout, and\nthis value splits phase margin and\nbandwidth} 600 -150 0 0 0.18 0.18 {layer=8}
T {pulls VC to VDD in power-down,\nthe zero state of the loop} 640 60 0 0 0.18 0.18 {layer=8}
T {Output mirror} 1000 -220 0 0 0.3 0.3 {}
T {equal pair, W/L 50 keeps 1 uA in\nweak inversion; pfet_01v8 moves\nless over sf and fs than lvt} 1480 -150 0 0 0.18 0.18 {layer=8}
T {cascode, weak inversion up\nto 1 uA for a small VGS swing} 1480 60 0 0 0.18 0.18 {layer=8}
T {output mute and steering pair:\nwhile muted Mout's current goes\nto VSS, so no charge is left on NM\nto dump into IOUT at the release} 1480 260 0 0 0.18 0.18 {layer=8}
T {Ports} 0 300 0 0 0.3 0.3 {}
T {VSS is the substrate under the\nfollower's deep n-well} 120 720 0 0 0.18 0.18 {layer=8}
T {Estimated wire loads} 600 420 0 0 0.3 0.3 {}
T {Kept until the cell is drawn.} 600 454 0 0 0.18 0.18 {layer=8}
N 120 -130 120 -150 {}
N 120 -70 120 -50 {}
N 80 -100 50 -100 {}
N 120 -100 160 -100 {}
N 120 70 120 50 {}
N 120 130 120 150 {}
N 80 100 50 100 {}
N 120 100 160 100 {}
N 560 -130 560 -150 {}
N 560 -70 560 -50 {}
N 580 70 580 50 {}
N 580 130 580 150 {}
N 540 100 510 100 {}
N 580 100 620 100 {}
N 1080 -130 1080 -150 {}
N 1080 -70 1080 -50 {}
N 1040 -100 1010 -100 {}
N 1080 -100 1120 -100 {}
N 1420 -130 1420 -150 {}
N 1420 -70 1420 -50 {}
N 1380 -100 1350 -100 {}
N 1420 -100 1460 -100 {}
N 1080 70 1080 50 {}
N 1080 130 1080 150 {}
N 1040 100 1010 100 {}
N 1080 100 1120 100 {}
N 1420 70 1420 50 {}
N 1420 130 1420 150 {}
N 1380 100 1350 100 {}
N 1420 100 1460 100 {}
N 1420 270 1420 250 {}
N 1420 330 1420 350 {}
N 1380 300 1350 300 {}
N 1420 300 1460 300 {}
N 1620 270 1620 250 {}
N 1620 330 1620 350 {}
N 1580 300 1550 300 {}
N 1620 300 1660 300 {}
N 680 530 680 510 {}
N 680 590 680 610 {}
N 820 530 820 510 {}
N 820 590 820 610 {}
N 960 530 960 510 {}
N 960 590 960 610 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MF
W=20
L=1
nf=2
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
C {devices/lab_pin.sym} 120 -150 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l2 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 50 -100 0 0 {name=l3 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l4 sig_type=std_logic lab=TF}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPS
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
C {devices/lab_pin.sym} 120 50 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 150 0 1 {name=l6 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 50 100 0 0 {name=l7 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 160 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -100 0 0 {name=CC
W=47
L=47
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -150 0 1 {name=l9 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=MPU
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
C {devices/lab_pin.sym} 580 50 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 150 0 1 {name=l12 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 510 100 0 0 {name=l13 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 620 100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -100 0 0 {name=MC
W=50
L=1
nf=5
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
C {devices/lab_pin.sym} 1080 -150 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -50 0 1 {name=l16 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1010 -100 0 0 {name=l17 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MOUT
W=50
L=1
nf=5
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
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l20 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 1350 -100 0 0 {name=l21 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 100 0 0 {name=MCC
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 50 0 1 {name=l23 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1080 150 0 1 {name=l24 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1010 100 0 0 {name=l25 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=MOC
W=20
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l27 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l28 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1350 100 0 0 {name=l29 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MMU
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
C {devices/lab_pin.sym} 1420 250 0 1 {name=l31 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l32 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1350 300 0 0 {name=l33 sig_type=std_logic lab=RUNB}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 510 0 1 {name=l35 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 680 610 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 510 0 1 {name=l37 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 820 610 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 510 0 1 {name=l39 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 960 610 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 40 360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 440 0 0 {name=p3 lab=VC}
C {devices/opin.sym} 40 480 0 0 {name=p4 lab=FB}
C {devices/opin.sym} 40 520 0 0 {name=p5 lab=IOUT}
C {devices/ipin.sym} 40 560 0 0 {name=p6 lab=VCP}
C {devices/iopin.sym} 40 600 0 0 {name=p7 lab=TF}
C {devices/ipin.sym} 40 640 0 0 {name=p8 lab=ON}
C {devices/ipin.sym} 40 680 0 0 {name=p9 lab=RUNB}
C {devices/ipin.sym} 40 720 0 0 {name=p10 lab=RUN}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MMD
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
C {devices/lab_pin.sym} 1620 250 0 1 {name=l41 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1550 300 0 0 {name=l43 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 680 560 0 0 {name=CVC
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 820 560 0 0 {name=CNC
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 960 560 0 0 {name=CNO
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {Output hold} 1000 760 0 0 0.3 0.3 {}
T {always-on pair, 0.2 to 1.1 MOhm over\nthe corners: with the gate of Mout it\nlags TF by 0.1 to 0.4 us, so the kick\nthat reaches TF within 2 ns of an\nASEL edge is not held; L = 8 and 16\nkeep it flat from TF = 0.6 to 1.5 V} 1140 690 0 0 0.18 0.18 {layer=8}
T {hold switch, minimum pair: the nfet\ntakes back most of the pfet's charge\nat the opening and conducts where\nTF is low} 1480 950 0 0 0.18 0.18 {layer=8}
T {wire load estimate} 1940 870 0 0 0.18 0.18 {layer=8}
N 1080 850 1080 830 {}
N 1080 910 1080 930 {}
N 1040 880 1010 880 {}
N 1080 880 1120 880 {}
N 1080 1050 1080 1030 {}
N 1080 1110 1080 1130 {}
N 1040 1080 1010 1080 {}
N 1080 1080 1120 1080 {}
N 1420 850 1420 830 {}
N 1420 910 1420 930 {}
N 1380 880 1350 880 {}
N 1420 880 1460 880 {}
N 1640 850 1640 830 {}
N 1640 910 1640 930 {}
N 1600 880 1570 880 {}
N 1640 880 1680 880 {}
N 1900 850 1900 830 {}
N 1900 910 1900 930 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 880 0 0 {name=MHR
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l45 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 1080 930 0 1 {name=l46 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 1010 880 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 880 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1080 0 0 {name=MHRN
W=0.42
L=16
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
C {devices/lab_pin.sym} 1080 1030 0 1 {name=l49 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 1080 1130 0 1 {name=l50 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 1010 1080 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 1080 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 880 0 0 {name=MHP
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1420 830 0 1 {name=l53 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l54 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 1350 880 0 0 {name=l55 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1460 880 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1620 880 0 0 {name=MHN
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1640 830 0 1 {name=l57 sig_type=std_logic lab=TX}
C {devices/lab_pin.sym} 1640 930 0 1 {name=l58 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 1570 880 0 0 {name=l59 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 1680 880 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1900 880 0 0 {name=CTG
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l61 sig_type=std_logic lab=TG}
C {devices/lab_pin.sym} 1900 930 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} 40 760 0 0 {name=p11 lab=HOLD}
C {devices/ipin.sym} 40 800 0 0 {name=p12 lab=HOLDB}
