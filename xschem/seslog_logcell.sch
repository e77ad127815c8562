v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
seslog_logcell.sch  Weak-inversion log cell with four OTA slices
============================================================} -120 -360 0 0 0.4 0.4 {}
T {Log pair} 120 -260 0 0 0.3 0.3 {}
T {1 uA at 0.5 nA per square keeps
the source slope near 1 (the kit
card's slope doubles above
about 1 nA per square)} 190 386 0 0 0.18 0.18 {layer=8}
T {OTA slice 1} 970 -260 0 0 0.3 0.3 {}
T {mirror load, two L = 20 devices in
series on one gate, about twice the
output resistance of one device} 870 106 0 1 0.18 0.18 {layer=8}
T {self-cascode at W/L 3 puts SC about
45 mV lower than at W/L 40, which
the VC floor at sf and 0 C needs;
L = 2 for output resistance} 870 246 0 1 0.18 0.18 {layer=8}
T {W/L of 1/4 keeps the self-cascode
ratio at 12; 25 um2 keeps the gate
load on SB low for the loop margin} 870 386 0 1 0.18 0.18 {layer=8}
T {degeneration diode at W/L 20
doubles the linear range and
gives the tail 40 mV more room} 870 526 0 1 0.18 0.18 {layer=8}
T {OTA slice 2} 1670 -260 0 0 0.3 0.3 {}
T {OTA slice 3} 2370 -260 0 0 0.3 0.3 {}
T {OTA slice 4} 3070 -260 0 0 0.3 0.3 {}
N -100 0 3320 0 {}
N 160 360 260 360 {}
N 460 360 560 360 {}
N 0 180 460 180 {}
N 460 180 460 330 {}
N 0 240 160 240 {}
N 160 240 160 330 {}
N 0 360 120 360 {}
N 380 360 420 360 {}
N 160 390 160 640 {}
N 460 390 460 640 {}
N -100 640 500 640 {}
N 800 80 900 80 {}
N 800 220 900 220 {}
N 800 360 900 360 {}
N 800 500 900 500 {}
N 900 30 900 50 {}
N 900 110 900 190 {}
N 900 250 900 330 {}
N 900 390 900 470 {}
N 940 430 940 500 {}
N 900 430 940 430 {}
N 940 220 940 360 {}
N 940 290 980 290 {}
N 900 530 900 580 {}
N 1180 80 1280 80 {}
N 1180 220 1280 220 {}
N 1180 360 1280 360 {}
N 1180 500 1280 500 {}
N 1180 30 1180 50 {}
N 1180 110 1180 190 {}
N 1180 250 1180 330 {}
N 1180 390 1180 470 {}
N 1140 430 1140 500 {}
N 1140 430 1180 430 {}
N 1140 220 1140 360 {}
N 1100 290 1140 290 {}
N 1180 530 1180 580 {}
N 940 80 1140 80 {}
N 1120 80 1120 150 {}
N 1120 150 1180 150 {}
N 900 150 940 150 {}
N 900 580 1180 580 {}
N 1040 580 1040 640 {}
N 1500 80 1600 80 {}
N 1500 220 1600 220 {}
N 1500 360 1600 360 {}
N 1500 500 1600 500 {}
N 1600 30 1600 50 {}
N 1600 110 1600 190 {}
N 1600 250 1600 330 {}
N 1600 390 1600 470 {}
N 1640 430 1640 500 {}
N 1600 430 1640 430 {}
N 1640 220 1640 360 {}
N 1640 290 1680 290 {}
N 1600 530 1600 580 {}
N 1880 80 1980 80 {}
N 1880 220 1980 220 {}
N 1880 360 1980 360 {}
N 1880 500 1980 500 {}
N 1880 30 1880 50 {}
N 1880 110 1880 190 {}
N 1880 250 1880 330 {}
N 1880 390 1880 470 {}
N 1840 430 1840 500 {}
N 1840 430 1880 430 {}
N 1840 220 1840 360 {}
N 1800 290 1840 290 {}
N 1880 530 1880 580 {}
N 1640 80 1840 80 {}
N 1820 80 1820 150 {}
N 1820 150 1880 150 {}
N 1600 150 1640 150 {}
N 1600 580 1880 580 {}
N 1740 580 1740 640 {}
N 2200 80 2300 80 {}
N 2200 220 2300 220 {}
N 2200 360 2300 360 {}
N 2200 500 2300 500 {}
N 2300 30 2300 50 {}
N 2300 110 2300 190 {}
N 2300 250 2300 330 {}
N 2300 390 2300 470 {}
N 2340 430 2340 500 {}
N 2300 430 2340 430 {}
N 2340 220 2340 360 {}
N 2340 290 2380 290 {}
N 2300 530 2300 580 {}
N 2580 80 2680 80 {}
N 2580 220 2680 220 {}
N 2580 360 2680 360 {}
N 2580 500 2680 500 {}
N 2580 30 2580 50 {}
N 2580 110 2580 190 {}
N 2580 250 2580 330 {}
N 2580 390 2580 470 {}
N 2540 430 2540 500 {}
N 2540 430 2580 430 {}
N 2540 220 2540 360 {}
N 2500 290 2540 290 {}
N 2580 530 2580 580 {}
N 2340 80 2540 80 {}
N 2520 80 2520 150 {}
N 2520 150 2580 150 {}
N 2300 150 2340 150 {}
N 2300 580 2580 580 {}
N 2440 580 2440 640 {}
N 2900 80 3000 80 {}
N 2900 220 3000 220 {}
N 2900 360 3000 360 {}
N 2900 500 3000 500 {}
N 3000 30 3000 50 {}
N 3000 110 3000 190 {}
N 3000 250 3000 330 {}
N 3000 390 3000 470 {}
N 3040 430 3040 500 {}
N 3000 430 3040 430 {}
N 3040 220 3040 360 {}
N 3040 290 3080 290 {}
N 3000 530 3000 580 {}
N 3280 80 3380 80 {}
N 3280 220 3380 220 {}
N 3280 360 3380 360 {}
N 3280 500 3380 500 {}
N 3280 30 3280 50 {}
N 3280 110 3280 190 {}
N 3280 250 3280 330 {}
N 3280 390 3280 470 {}
N 3240 430 3240 500 {}
N 3240 430 3280 430 {}
N 3240 220 3240 360 {}
N 3200 290 3240 290 {}
N 3280 530 3280 580 {}
N 3040 80 3240 80 {}
N 3220 80 3220 150 {}
N 3220 150 3280 150 {}
N 3000 150 3040 150 {}
N 3000 580 3280 580 {}
N 3140 580 3140 640 {}
N 3520 150 3640 150 {}
N 900 -160 900 -180 {}
N 900 -100 900 -80 {}
N 940 -130 980 -130 {}
N 900 -130 860 -130 {}
N 1180 -160 1180 -180 {}
N 1180 -100 1180 -80 {}
N 1140 -130 1100 -130 {}
N 1180 -130 1220 -130 {}
N 1600 -160 1600 -180 {}
N 1600 -100 1600 -80 {}
N 1640 -130 1680 -130 {}
N 1600 -130 1560 -130 {}
N 1880 -160 1880 -180 {}
N 1880 -100 1880 -80 {}
N 1840 -130 1800 -130 {}
N 1880 -130 1920 -130 {}
N 2300 -160 2300 -180 {}
N 2300 -100 2300 -80 {}
N 2340 -130 2380 -130 {}
N 2300 -130 2260 -130 {}
N 2580 -160 2580 -180 {}
N 2580 -100 2580 -80 {}
N 2540 -130 2500 -130 {}
N 2580 -130 2620 -130 {}
N 3000 -160 3000 -180 {}
N 3000 -100 3000 -80 {}
N 3040 -130 3080 -130 {}
N 3000 -130 2960 -130 {}
N 3280 -160 3280 -180 {}
N 3280 -100 3280 -80 {}
N 3240 -130 3200 -130 {}
N 3280 -130 3320 -130 {}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 140 360 0 0 {name=MA
W=1000
L=0.5
nf=50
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
C {sky130_fd_pr/pfet_01v8.sym} 440 360 0 0 {name=MB
W=1000
L=0.5
nf=50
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
C {devices/lab_pin.sym} 260 360 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 360 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} 0 180 0 0 {name=p4 lab=SB}
C {devices/ipin.sym} 0 240 0 0 {name=p5 lab=SA}
C {devices/ipin.sym} 0 360 0 0 {name=p6 lab=VG}
C {devices/lab_pin.sym} 380 360 0 0 {name=l7 sig_type=std_logic lab=VG}
C {devices/iopin.sym} -100 640 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 80 0 1 {name=ML1AL
W=10
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 220 0 1 {name=MK1A
W=6
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 360 0 1 {name=MI1A
W=2.5
L=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 500 0 1 {name=MD1A
W=100
L=5
nf=10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 80 0 0 {name=ML1BL
W=10
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 220 0 0 {name=MK1B
W=6
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 360 0 0 {name=MI1B
W=2.5
L=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 500 0 0 {name=MD1B
W=100
L=5
nf=10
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
C {devices/lab_pin.sym} 800 80 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 220 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 360 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 500 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 900 262 1 0 {name=l13 sig_type=std_logic lab=SC1A}
C {devices/lab_wire.sym} 940 430 0 0 {name=l14 sig_type=std_logic lab=SS1A}
C {devices/lab_pin.sym} 980 290 0 1 {name=l15 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1280 80 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 500 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 262 1 0 {name=l20 sig_type=std_logic lab=SC1B}
C {devices/lab_wire.sym} 1140 430 0 1 {name=l21 sig_type=std_logic lab=SS1B}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l22 sig_type=std_logic lab=SB}
C {devices/lab_wire.sym} 1170 150 0 0 {name=l23 sig_type=std_logic lab=MR1}
C {devices/lab_pin.sym} 940 150 0 1 {name=l24 sig_type=std_logic lab=OUT}
C {devices/iopin.sym} 1040 640 0 1 {name=p25 lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 80 0 1 {name=ML2AL
W=10
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 220 0 1 {name=MK2A
W=6
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 360 0 1 {name=MI2A
W=2.5
L=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 500 0 1 {name=MD2A
W=100
L=5
nf=10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 80 0 0 {name=ML2BL
W=10
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 220 0 0 {name=MK2B
W=6
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 360 0 0 {name=MI2B
W=2.5
L=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 500 0 0 {name=MD2B
W=100
L=5
nf=10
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
C {devices/lab_pin.sym} 1500 80 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 220 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 360 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 500 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1600 262 1 0 {name=l30 sig_type=std_logic lab=SC2A}
C {devices/lab_wire.sym} 1640 430 0 0 {name=l31 sig_type=std_logic lab=SS2A}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l32 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1980 80 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 220 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 360 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1880 262 1 0 {name=l37 sig_type=std_logic lab=SC2B}
C {devices/lab_wire.sym} 1840 430 0 1 {name=l38 sig_type=std_logic lab=SS2B}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l39 sig_type=std_logic lab=SB}
C {devices/lab_wire.sym} 1870 150 0 0 {name=l40 sig_type=std_logic lab=MR2}
C {devices/lab_pin.sym} 1640 150 0 1 {name=l41 sig_type=std_logic lab=OUT}
C {devices/iopin.sym} 1740 640 0 1 {name=p42 lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 80 0 1 {name=ML3AL
W=10
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 220 0 1 {name=MK3A
W=6
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 360 0 1 {name=MI3A
W=2.5
L=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 500 0 1 {name=MD3A
W=100
L=5
nf=10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 80 0 0 {name=ML3BL
W=10
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 220 0 0 {name=MK3B
W=6
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 360 0 0 {name=MI3B
W=2.5
L=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 500 0 0 {name=MD3B
W=100
L=5
nf=10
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
C {devices/lab_pin.sym} 2200 80 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 220 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 360 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 500 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2300 262 1 0 {name=l47 sig_type=std_logic lab=SC3A}
C {devices/lab_wire.sym} 2340 430 0 0 {name=l48 sig_type=std_logic lab=SS3A}
C {devices/lab_pin.sym} 2380 290 0 1 {name=l49 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 2680 80 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 220 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 360 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 500 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2580 262 1 0 {name=l54 sig_type=std_logic lab=SC3B}
C {devices/lab_wire.sym} 2540 430 0 1 {name=l55 sig_type=std_logic lab=SS3B}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l56 sig_type=std_logic lab=SB}
C {devices/lab_wire.sym} 2570 150 0 0 {name=l57 sig_type=std_logic lab=MR3}
C {devices/lab_pin.sym} 2340 150 0 1 {name=l58 sig_type=std_logic lab=OUT}
C {devices/iopin.sym} 2440 640 0 1 {name=p59 lab=T3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 80 0 1 {name=ML4AL
W=10
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3020 220 0 1 {name=MK4A
W=6
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3020 360 0 1 {name=MI4A
W=2.5
L=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3020 500 0 1 {name=MD4A
W=100
L=5
nf=10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 80 0 0 {name=ML4BL
W=10
L=20
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 220 0 0 {name=MK4B
W=6
L=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 360 0 0 {name=MI4B
W=2.5
L=10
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 500 0 0 {name=MD4B
W=100
L=5
nf=10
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
C {devices/lab_pin.sym} 2900 80 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2900 220 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 360 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 500 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3000 262 1 0 {name=l64 sig_type=std_logic lab=SC4A}
C {devices/lab_wire.sym} 3040 430 0 0 {name=l65 sig_type=std_logic lab=SS4A}
C {devices/lab_pin.sym} 3080 290 0 1 {name=l66 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 3380 80 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 220 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 360 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3380 500 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3280 262 1 0 {name=l71 sig_type=std_logic lab=SC4B}
C {devices/lab_wire.sym} 3240 430 0 1 {name=l72 sig_type=std_logic lab=SS4B}
C {devices/lab_pin.sym} 3200 290 0 0 {name=l73 sig_type=std_logic lab=SB}
C {devices/lab_wire.sym} 3270 150 0 0 {name=l74 sig_type=std_logic lab=MR4}
C {devices/lab_pin.sym} 3040 150 0 1 {name=l75 sig_type=std_logic lab=OUT}
C {devices/iopin.sym} 3140 640 0 1 {name=p76 lab=T4}
C {devices/lab_pin.sym} 3520 150 0 0 {name=l77 sig_type=std_logic lab=OUT}
C {devices/opin.sym} 3640 150 0 0 {name=p78 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -130 0 1 {name=ML1AU
W=10
L=20
nf=2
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
C {devices/lab_pin.sym} 900 -180 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l201 sig_type=std_logic lab=NL1A}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l202 sig_type=std_logic lab=MR1}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 30 0 1 {name=l204 sig_type=std_logic lab=NL1A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -130 0 0 {name=ML1BU
W=10
L=20
nf=2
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
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l206 sig_type=std_logic lab=NL1B}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l207 sig_type=std_logic lab=MR1}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l209 sig_type=std_logic lab=NL1B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -130 0 1 {name=ML2AU
W=10
L=20
nf=2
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
C {devices/lab_pin.sym} 1600 -180 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 -80 0 1 {name=l211 sig_type=std_logic lab=NL2A}
C {devices/lab_pin.sym} 1680 -130 0 1 {name=l212 sig_type=std_logic lab=MR2}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l214 sig_type=std_logic lab=NL2A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -130 0 0 {name=ML2BU
W=10
L=20
nf=2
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
C {devices/lab_pin.sym} 1880 -180 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -80 0 0 {name=l216 sig_type=std_logic lab=NL2B}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l217 sig_type=std_logic lab=MR2}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l219 sig_type=std_logic lab=NL2B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 -130 0 1 {name=ML3AU
W=10
L=20
nf=2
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
C {devices/lab_pin.sym} 2300 -180 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2300 -80 0 1 {name=l221 sig_type=std_logic lab=NL3A}
C {devices/lab_pin.sym} 2380 -130 0 1 {name=l222 sig_type=std_logic lab=MR3}
C {devices/lab_pin.sym} 2260 -130 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l224 sig_type=std_logic lab=NL3A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 -130 0 0 {name=ML3BU
W=10
L=20
nf=2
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
C {devices/lab_pin.sym} 2580 -180 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 -80 0 0 {name=l226 sig_type=std_logic lab=NL3B}
C {devices/lab_pin.sym} 2500 -130 0 0 {name=l227 sig_type=std_logic lab=MR3}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 30 0 0 {name=l229 sig_type=std_logic lab=NL3B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 -130 0 1 {name=ML4AU
W=10
L=20
nf=2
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
C {devices/lab_pin.sym} 3000 -180 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 -80 0 1 {name=l231 sig_type=std_logic lab=NL4A}
C {devices/lab_pin.sym} 3080 -130 0 1 {name=l232 sig_type=std_logic lab=MR4}
C {devices/lab_pin.sym} 2960 -130 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l234 sig_type=std_logic lab=NL4A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 -130 0 0 {name=ML4BU
W=10
L=20
nf=2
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
C {devices/lab_pin.sym} 3280 -180 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 -80 0 0 {name=l236 sig_type=std_logic lab=NL4B}
C {devices/lab_pin.sym} 3200 -130 0 0 {name=l237 sig_type=std_logic lab=MR4}
C {devices/lab_pin.sym} 3320 -130 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 30 0 0 {name=l239 sig_type=std_logic lab=NL4B}
