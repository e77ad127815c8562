v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
seslog_logcell.sch  Weak-inversion log cell with four OTA slices
------------------------------------------------------------} -120 -190 0 0 0.4 0.4 {}
T {Log pair} 120 -60 0 0 0.3 0.3 {}
T {1 uA at 0.5 nA per square keeps
the source slope near 1 (the kit
card's slope doubles above
about 1 nA per square)} 190 386 0 0 0.18 0.18 {layer=8}
T {1 uA at 0.5 nA per square keeps
the source slope near 1 (the kit
card's slope doubles above
about 1 nA per square)} 490 386 0 0 0.18 0.18 {layer=8}
T {OTA slice 1} 970 -60 0 0 0.3 0.3 {}
T {mirror load, 200 um^2 for 2 %,
weak inversion keeps it saturated
with 0.19 V across it at ff and 70 C} 870 106 0 1 0.18 0.18 {layer=8}
T {self-cascode at 50x the input's
W/L leaves the input about 0.1 V
of VDS and raises rout} 870 246 0 1 0.18 0.18 {layer=8}
T {100 um2 for offset, W/L of 4
holds the tail above 0.15 V
at the slow corner} 870 386 0 1 0.18 0.18 {layer=8}
T {degeneration diode, same device
as the input, doubles the
linear range} 870 526 0 1 0.18 0.18 {layer=8}
T {mirror load, 200 um^2 for 2 %,
weak inversion keeps it saturated
with 0.19 V across it at ff and 70 C} 1210 106 0 0 0.18 0.18 {layer=8}
T {self-cascode at 50x the input's
W/L leaves the input about 0.1 V
of VDS and raises rout} 1210 246 0 0 0.18 0.18 {layer=8}
T {100 um2 for offset, W/L of 4
holds the tail above 0.15 V
at the slow corner} 1210 386 0 0 0.18 0.18 {layer=8}
T {degeneration diode, same device
as the input, doubles the
linear range} 1210 526 0 0 0.18 0.18 {layer=8}
T {OTA slice 2} 1670 -60 0 0 0.3 0.3 {}
T {mirror load, 200 um^2 for 2 %,
weak inversion keeps it saturated
with 0.19 V across it at ff and 70 C} 1570 106 0 1 0.18 0.18 {layer=8}
T {self-cascode at 50x the input's
W/L leaves the input about 0.1 V
of VDS and raises rout} 1570 246 0 1 0.18 0.18 {layer=8}
T {100 um2 for offset, W/L of 4
holds the tail above 0.15 V
at the slow corner} 1570 386 0 1 0.18 0.18 {layer=8}
T {degeneration diode, same device
as the input, doubles the
linear range} 1570 526 0 1 0.18 0.18 {layer=8}
T {mirror load, 200 um^2 for 2 %,
weak inversion keeps it saturated
with 0.19 V across it at ff and 70 C} 1910 106 0 0 0.18 0.18 {layer=8}
T {self-cascode at 50x the input's
W/L leaves the input about 0.1 V
of VDS and raises rout} 1910 246 0 0 0.18 0.18 {layer=8}
T {100 um2 for offset, W/L of 4
holds the tail above 0.15 V
at the slow corner} 1910 386 0 0 0.18 0.18 {layer=8}
T {degeneration diode, same device
as the input, doubles the
linear range} 1910 526 0 0 0.18 0.18 {layer=8}
T {OTA slice 3} 2370 -60 0 0 0.3 0.3 {}
T {mirror load, 200 um^2 for 2 %,
weak inversion keeps it saturated
with 0.19 V across it at ff and 70 C} 2270 106 0 1 0.18 0.18 {layer=8}
T {self-cascode at 50x the input's
W/L leaves the input about 0.1 V
of VDS and raises rout} 2270 246 0 1 0.18 0.18 {layer=8}
T {100 um2 for offset, W/L of 4
holds the tail above 0.15 V
at the slow corner} 2270 386 0 1 0.18 0.18 {layer=8}
T {degeneration diode, same device
as the input, doubles the
linear range} 2270 526 0 1 0.18 0.18 {layer=8}
T {mirror load, 200 um^2 for 2 %,
weak inversion keeps it saturated
with 0.19 V across it at ff and 70 C} 2610 106 0 0 0.18 0.18 {layer=8}
T {self-cascode at 50x the input's
W/L leaves the input about 0.1 V
of VDS and raises rout} 2610 246 0 0 0.18 0.18 {layer=8}
T {100 um2 for offset, W/L of 4
holds the tail above 0.15 V
at the slow corner} 2610 386 0 0 0.18 0.18 {layer=8}
T {degeneration diode, same device
as the input, doubles the
linear range} 2610 526 0 0 0.18 0.18 {layer=8}
T {OTA slice 4} 3070 -60 0 0 0.3 0.3 {}
T {mirror load, 200 um^2 for 2 %,
weak inversion keeps it saturated
with 0.19 V across it at ff and 70 C} 2970 106 0 1 0.18 0.18 {layer=8}
T {self-cascode at 50x the input's
W/L leaves the input about 0.1 V
of VDS and raises rout} 2970 246 0 1 0.18 0.18 {layer=8}
T {100 um2 for offset, W/L of 4
holds the tail above 0.15 V
at the slow corner} 2970 386 0 1 0.18 0.18 {layer=8}
T {degeneration diode, same device
as the input, doubles the
linear range} 2970 526 0 1 0.18 0.18 {layer=8}
T {mirror load, 200 um^2 for 2 %,
weak inversion keeps it saturated
with 0.19 V across it at ff and 70 C} 3310 106 0 0 0.18 0.18 {layer=8}
T {self-cascode at 50x the input's
W/L leaves the input about 0.1 V
of VDS and raises rout} 3310 246 0 0 0.18 0.18 {layer=8}
T {100 um2 for offset, W/L of 4
holds the tail above 0.15 V
at the slow corner} 3310 386 0 0 0.18 0.18 {layer=8}
T {degeneration diode, same device
as the input, doubles the
linear range} 3310 526 0 0 0.18 0.18 {layer=8}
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
N 900 0 900 50 {}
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
N 1180 0 1180 50 {}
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
N 1600 0 1600 50 {}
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
N 1880 0 1880 50 {}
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
N 2300 0 2300 50 {}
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
N 2580 0 2580 50 {}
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
N 3000 0 3000 50 {}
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
N 3280 0 3280 50 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 80 0 1 {name=ML1A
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
W=100
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 360 0 1 {name=MI1A
W=20
L=5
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
W=20
L=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 80 0 0 {name=ML1B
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
W=100
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 360 0 0 {name=MI1B
W=20
L=5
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
W=20
L=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 80 0 1 {name=ML2A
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
W=100
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 360 0 1 {name=MI2A
W=20
L=5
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
W=20
L=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 80 0 0 {name=ML2B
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
W=100
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 360 0 0 {name=MI2B
W=20
L=5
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
W=20
L=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 80 0 1 {name=ML3A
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
W=100
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 360 0 1 {name=MI3A
W=20
L=5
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
W=20
L=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 80 0 0 {name=ML3B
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
W=100
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 360 0 0 {name=MI3B
W=20
L=5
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
W=20
L=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 80 0 1 {name=ML4A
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
W=100
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3020 360 0 1 {name=MI4A
W=20
L=5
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
W=20
L=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 80 0 0 {name=ML4B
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
W=100
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 360 0 0 {name=MI4B
W=20
L=5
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
W=20
L=5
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
