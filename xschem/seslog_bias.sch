v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
seslog_bias.sch  Reference mirrors, tail sinks and cascode bias
============================================================} -120 -190 0 0 0.4 0.4 {}
T {Reference diode} 200 480 0 0 0.3 0.3 {}
T {standard-threshold power-down
switch in series with IREF} 330 666 0 0 0.18 0.18 {layer=8}
T {50 nA unit, 40 um2 for 1 %
ratio, moderate inversion
IREF diode is two units} 330 826 0 0 0.18 0.18 {layer=8}
T {pulls NG to VSS in power-down} 890 826 0 0 0.18 0.18 {layer=8}
T {Tail sinks} 1980 480 0 0 0.3 0.3 {}
T {standard-threshold power-down
switch in series with the branch} 1170 666 0 0 0.18 0.18 {layer=8}
T {50 nA unit, 40 um2 for 1 %
ratio, moderate inversion} 1170 826 0 0 0.18 0.18 {layer=8}
T {PG mirror} 3560 -60 0 0 0.3 0.3 {}
T {pulls PG to VDD in power-down} 3410 106 0 0 0.18 0.18 {layer=8}
T {100 nA pfet unit, diode
of the PG mirror} 3690 106 0 0 0.18 0.18 {layer=8}
T {cascode, weak inversion up
to 1 uA for a small VGS swing} 3690 246 0 0 0.18 0.18 {layer=8}
T {Output sources} 4110 -60 0 0 0.3 0.3 {}
T {100 nA pfet unit for IX} 3970 106 0 0 0.18 0.18 {layer=8}
T {100 nA pfet unit for IW} 4250 106 0 0 0.18 0.18 {layer=8}
T {1 uA into VG, ten units: the low
impedance cuts the dip that a supply
step couples in through the gates of
the log pairs from 46 to 10 mV} 4530 106 0 0 0.18 0.18 {layer=8}
T {sets VG near 0.27 V at 1 uA,
wide so VG stays low at the slow
corner} 4530 826 0 0 0.18 0.18 {layer=8}
T {pulls VG to VSS in power-down} 4810 826 0 0 0.18 0.18 {layer=8}
T {Cascode bias} 4960 -60 0 0 0.3 0.3 {}
T {opens the VCP diode in power-down
so VCP can be pulled to VSS} 5090 106 0 0 0.18 0.18 {layer=8}
T {sets VCP; L = 10 gives Mc and Mout
VDsat + 0.1 V at 1 uA and lets IOUT
reach VDD - 0.5 V} 5090 246 0 0 0.18 0.18 {layer=8}
T {pulls VCP to VSS in power-down} 5370 826 0 0 0.18 0.18 {layer=8}
T {Estimated wire loads} 180 1040 0 0 0.3 0.3 {}
T {Kept until the cell is drawn.} 180 1074 0 0 0.18 0.18 {layer=8}
T {wire load estimate} 235 1208 0 0 0.18 0.18 {layer=8}
N 300 640 400 640 {}
N 160 560 300 560 {}
N 300 560 300 610 {}
N 240 640 260 640 {}
N 300 800 400 800 {}
N 580 800 680 800 {}
N 860 800 960 800 {}
N 300 670 300 720 {}
N 300 720 300 770 {}
N 260 720 300 720 {}
N 260 720 260 800 {}
N 300 720 860 720 {}
N 580 720 580 770 {}
N 860 720 860 770 {}
N 260 800 260 880 {}
N 540 800 540 880 {}
N 800 800 820 800 {}
N 300 830 300 960 {}
N 580 830 580 960 {}
N 860 830 860 960 {}
N 1140 640 1240 640 {}
N 1140 800 1240 800 {}
N 1140 560 1140 610 {}
N 1140 670 1140 770 {}
N 1080 640 1100 640 {}
N 1100 800 1100 880 {}
N 1140 830 1140 960 {}
N 1420 640 1520 640 {}
N 1420 800 1520 800 {}
N 1420 560 1420 610 {}
N 1420 670 1420 770 {}
N 1360 640 1380 640 {}
N 1380 800 1380 880 {}
N 1420 830 1420 960 {}
N 1700 640 1800 640 {}
N 1700 800 1800 800 {}
N 1700 560 1700 610 {}
N 1700 670 1700 770 {}
N 1640 640 1660 640 {}
N 1660 800 1660 880 {}
N 1700 830 1700 960 {}
N 1980 640 2080 640 {}
N 1980 800 2080 800 {}
N 1980 560 1980 610 {}
N 1980 670 1980 770 {}
N 1920 640 1940 640 {}
N 1940 800 1940 880 {}
N 1980 830 1980 960 {}
N 2260 640 2360 640 {}
N 2260 800 2360 800 {}
N 2260 560 2260 610 {}
N 2260 670 2260 770 {}
N 2200 640 2220 640 {}
N 2220 800 2220 880 {}
N 2260 830 2260 960 {}
N 2540 640 2640 640 {}
N 2540 800 2640 800 {}
N 2540 560 2540 610 {}
N 2540 670 2540 770 {}
N 2480 640 2500 640 {}
N 2500 800 2500 880 {}
N 2540 830 2540 960 {}
N 2820 640 2920 640 {}
N 2820 800 2920 800 {}
N 2820 560 2820 610 {}
N 2820 670 2820 770 {}
N 2760 640 2780 640 {}
N 2780 800 2780 880 {}
N 2820 830 2820 960 {}
N 3100 640 3200 640 {}
N 3100 800 3200 800 {}
N 3100 560 3100 610 {}
N 3100 670 3100 770 {}
N 3040 640 3060 640 {}
N 3060 800 3060 880 {}
N 3100 830 3100 960 {}
N 3380 80 3480 80 {}
N 3660 80 3760 80 {}
N 3660 220 3760 220 {}
N 3660 640 3760 640 {}
N 3660 800 3760 800 {}
N 3380 800 3480 800 {}
N 3380 0 3380 50 {}
N 3660 0 3660 50 {}
N 3320 80 3340 80 {}
N 3380 110 3380 270 {}
N 3380 270 3600 270 {}
N 3660 110 3660 190 {}
N 3660 250 3660 270 {}
N 3660 270 3660 610 {}
N 3600 270 3660 270 {}
N 3600 80 3600 270 {}
N 3600 80 3620 80 {}
N 3660 670 3660 720 {}
N 3660 720 3660 770 {}
N 3380 720 3660 720 {}
N 3380 720 3380 770 {}
N 3600 640 3620 640 {}
N 3620 800 3620 880 {}
N 3660 830 3660 960 {}
N 3340 800 3340 880 {}
N 3380 830 3380 960 {}
N 3620 30 3620 80 {}
N 3620 30 4460 30 {}
N 3620 170 3620 220 {}
N 3620 170 5020 170 {}
N 3940 80 4040 80 {}
N 3940 220 4040 220 {}
N 3940 360 4040 360 {}
N 3940 0 3940 50 {}
N 3940 110 3940 190 {}
N 3940 250 3940 330 {}
N 3900 30 3900 80 {}
N 3900 170 3900 220 {}
N 3880 360 3900 360 {}
N 3940 390 3940 450 {}
N 4220 80 4320 80 {}
N 4220 220 4320 220 {}
N 4220 360 4320 360 {}
N 4220 0 4220 50 {}
N 4220 110 4220 190 {}
N 4220 250 4220 330 {}
N 4180 30 4180 80 {}
N 4180 170 4180 220 {}
N 4160 360 4180 360 {}
N 4220 390 4220 450 {}
N 4500 80 4600 80 {}
N 4500 220 4600 220 {}
N 4500 360 4600 360 {}
N 4500 0 4500 50 {}
N 4500 110 4500 190 {}
N 4500 250 4500 330 {}
N 4460 30 4460 80 {}
N 4460 170 4460 220 {}
N 4440 360 4460 360 {}
N 4500 800 4600 800 {}
N 4780 800 4880 800 {}
N 4500 390 4500 450 {}
N 4500 450 4500 720 {}
N 4500 720 4500 770 {}
N 4460 720 4500 720 {}
N 4460 720 4460 800 {}
N 4500 450 4900 450 {}
N 4780 450 4780 770 {}
N 4720 800 4740 800 {}
N 4500 830 4500 960 {}
N 4780 830 4780 960 {}
N 5060 80 5160 80 {}
N 5060 220 5160 220 {}
N 5060 640 5160 640 {}
N 5060 800 5160 800 {}
N 5340 800 5440 800 {}
N 5060 0 5060 50 {}
N 5000 80 5020 80 {}
N 5060 110 5060 190 {}
N 5060 250 5060 290 {}
N 5060 290 5060 450 {}
N 5060 450 5060 610 {}
N 5020 290 5060 290 {}
N 5020 220 5020 290 {}
N 5020 170 5020 220 {}
N 5060 450 5460 450 {}
N 5340 450 5340 770 {}
N 5060 670 5060 720 {}
N 5060 720 5060 770 {}
N 5000 640 5020 640 {}
N 5280 800 5300 800 {}
N 5020 800 5020 880 {}
N 5060 830 5060 960 {}
N 5340 830 5340 960 {}
N 260 880 5020 880 {}
N -100 960 5380 960 {}
N 3200 0 5380 0 {}
N 220 1200 220 1240 {}
N 380 1200 380 1240 {}
N 540 1200 540 1240 {}
N 700 1200 700 1240 {}
N 180 1240 740 1240 {}
C {devices/ipin.sym} 100 620 0 0 {name=p1 lab=ON}
C {devices/ipin.sym} 100 660 0 0 {name=p2 lab=ONB}
C {devices/ipin.sym} 100 700 0 0 {name=p3 lab=U1}
C {devices/ipin.sym} 100 740 0 0 {name=p4 lab=U2}
C {devices/iopin.sym} -100 960 0 1 {name=p5 lab=VSS}
C {devices/ipin.sym} 160 560 0 0 {name=p6 lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 280 640 2 1 {name=MSR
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
C {devices/lab_pin.sym} 400 640 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 640 0 0 {name=l8 sig_type=std_logic lab=ON}
C {sky130_fd_pr/nfet_01v8.sym} 280 800 0 0 {name=MN0A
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
C {devices/lab_pin.sym} 400 800 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=MN0B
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
C {devices/lab_pin.sym} 680 800 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MPDN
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
C {devices/lab_pin.sym} 960 800 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 300 695 1 0 {name=l12 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 800 800 0 0 {name=l13 sig_type=std_logic lab=ONB}
C {sky130_fd_pr/nfet_01v8.sym} 1120 640 0 0 {name=MSTL1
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
C {devices/lab_pin.sym} 1240 640 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=MUTL1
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
C {devices/lab_pin.sym} 1240 800 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 1140 560 0 0 {name=p16 lab=TL1}
C {devices/lab_wire.sym} 1140 695 1 0 {name=l17 sig_type=std_logic lab=DTL1}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l18 sig_type=std_logic lab=ON}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MSTL2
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
C {devices/lab_pin.sym} 1520 640 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MUTL2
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
C {devices/lab_pin.sym} 1520 800 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 1420 560 0 0 {name=p21 lab=TL2}
C {devices/lab_wire.sym} 1420 695 1 0 {name=l22 sig_type=std_logic lab=DTL2}
C {devices/lab_pin.sym} 1360 640 0 0 {name=l23 sig_type=std_logic lab=U1}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=MSTL3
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
C {devices/lab_pin.sym} 1800 640 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MUTL3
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
C {devices/lab_pin.sym} 1800 800 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 1700 560 0 0 {name=p26 lab=TL3}
C {devices/lab_wire.sym} 1700 695 1 0 {name=l27 sig_type=std_logic lab=DTL3}
C {devices/lab_pin.sym} 1640 640 0 0 {name=l28 sig_type=std_logic lab=U2}
C {sky130_fd_pr/nfet_01v8.sym} 1960 640 0 0 {name=MSTL4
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
C {devices/lab_pin.sym} 2080 640 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1960 800 0 0 {name=MUTL4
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
C {devices/lab_pin.sym} 2080 800 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 1980 560 0 0 {name=p31 lab=TL4}
C {devices/lab_wire.sym} 1980 695 1 0 {name=l32 sig_type=std_logic lab=DTL4}
C {devices/lab_pin.sym} 1920 640 0 0 {name=l33 sig_type=std_logic lab=U2}
C {sky130_fd_pr/nfet_01v8.sym} 2240 640 0 0 {name=MSTA1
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
C {devices/lab_pin.sym} 2360 640 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 800 0 0 {name=MUTA1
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
C {devices/lab_pin.sym} 2360 800 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 2260 560 0 0 {name=p36 lab=TA1}
C {devices/lab_wire.sym} 2260 695 1 0 {name=l37 sig_type=std_logic lab=DTA1}
C {devices/lab_pin.sym} 2200 640 0 0 {name=l38 sig_type=std_logic lab=ON}
C {sky130_fd_pr/nfet_01v8.sym} 2520 640 0 0 {name=MSTA2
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
C {devices/lab_pin.sym} 2640 640 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 800 0 0 {name=MUTA2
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
C {devices/lab_pin.sym} 2640 800 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 2540 560 0 0 {name=p41 lab=TA2}
C {devices/lab_wire.sym} 2540 695 1 0 {name=l42 sig_type=std_logic lab=DTA2}
C {devices/lab_pin.sym} 2480 640 0 0 {name=l43 sig_type=std_logic lab=ON}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MSTA3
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
C {devices/lab_pin.sym} 2920 640 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MUTA3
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
C {devices/lab_pin.sym} 2920 800 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 2820 560 0 0 {name=p46 lab=TA3}
C {devices/lab_wire.sym} 2820 695 1 0 {name=l47 sig_type=std_logic lab=DTA3}
C {devices/lab_pin.sym} 2760 640 0 0 {name=l48 sig_type=std_logic lab=ON}
C {sky130_fd_pr/nfet_01v8.sym} 3080 640 0 0 {name=MSTA4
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
C {devices/lab_pin.sym} 3200 640 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3080 800 0 0 {name=MUTA4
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
C {devices/lab_pin.sym} 3200 800 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 3100 560 0 0 {name=p51 lab=TA4}
C {devices/lab_wire.sym} 3100 695 1 0 {name=l52 sig_type=std_logic lab=DTA4}
C {devices/lab_pin.sym} 3040 640 0 0 {name=l53 sig_type=std_logic lab=ON}
C {sky130_fd_pr/pfet_01v8.sym} 3360 80 0 0 {name=MPUP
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
C {devices/lab_pin.sym} 3480 80 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3640 80 0 0 {name=MP0
W=4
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
C {devices/lab_pin.sym} 3760 80 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 220 0 0 {name=MP0C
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
C {devices/lab_pin.sym} 3760 220 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3640 640 0 0 {name=MSPT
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
C {devices/lab_pin.sym} 3760 640 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3640 800 0 0 {name=MUPA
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
C {devices/lab_pin.sym} 3760 800 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3360 800 0 0 {name=MUPB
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
C {devices/lab_pin.sym} 3480 800 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 80 0 0 {name=l60 sig_type=std_logic lab=ON}
C {devices/lab_wire.sym} 3660 125 1 0 {name=l61 sig_type=std_logic lab=NP0}
C {devices/lab_wire.sym} 3660 290 1 0 {name=l62 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 3660 695 1 0 {name=l63 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 3600 640 0 0 {name=l64 sig_type=std_logic lab=ON}
C {sky130_fd_pr/pfet_01v8.sym} 3920 80 0 0 {name=MPX
W=4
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
C {devices/lab_pin.sym} 4040 80 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 220 0 0 {name=MPXC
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
C {devices/lab_pin.sym} 4040 220 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3920 360 0 0 {name=MSX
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
C {devices/lab_pin.sym} 4040 360 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 3940 125 1 0 {name=l68 sig_type=std_logic lab=NPX}
C {devices/lab_wire.sym} 3940 265 1 0 {name=l69 sig_type=std_logic lab=NQX}
C {devices/lab_pin.sym} 3880 360 0 0 {name=l70 sig_type=std_logic lab=ONB}
C {devices/opin.sym} 3940 450 0 0 {name=p71 lab=IX}
C {sky130_fd_pr/pfet_01v8.sym} 4200 80 0 0 {name=MPW
W=4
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
C {devices/lab_pin.sym} 4320 80 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 220 0 0 {name=MPWC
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
C {devices/lab_pin.sym} 4320 220 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4200 360 0 0 {name=MSW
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
C {devices/lab_pin.sym} 4320 360 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 4220 125 1 0 {name=l75 sig_type=std_logic lab=NPW}
C {devices/lab_wire.sym} 4220 265 1 0 {name=l76 sig_type=std_logic lab=NQW}
C {devices/lab_pin.sym} 4160 360 0 0 {name=l77 sig_type=std_logic lab=ONB}
C {devices/opin.sym} 4220 450 0 0 {name=p78 lab=IW}
C {sky130_fd_pr/pfet_01v8.sym} 4480 80 0 0 {name=MPG
W=40
L=8
nf=10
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
C {devices/lab_pin.sym} 4600 80 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 220 0 0 {name=MPGC
W=200
L=0.5
nf=10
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
C {devices/lab_pin.sym} 4600 220 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4480 360 0 0 {name=MSG
W=10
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
C {devices/lab_pin.sym} 4600 360 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 4500 125 1 0 {name=l82 sig_type=std_logic lab=NPG}
C {devices/lab_wire.sym} 4500 265 1 0 {name=l83 sig_type=std_logic lab=NQG}
C {devices/lab_pin.sym} 4440 360 0 0 {name=l84 sig_type=std_logic lab=ONB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4480 800 0 0 {name=MNG
W=800
L=1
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
C {devices/lab_pin.sym} 4600 800 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4760 800 0 0 {name=MPDG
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
C {devices/lab_pin.sym} 4880 800 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 4900 450 0 0 {name=p87 lab=VG}
C {devices/lab_pin.sym} 4720 800 0 0 {name=l88 sig_type=std_logic lab=ONB}
C {sky130_fd_pr/pfet_01v8.sym} 5040 80 0 0 {name=MSCP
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
C {devices/lab_pin.sym} 5160 80 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5040 220 0 0 {name=MCP
W=0.42
L=10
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
C {devices/lab_pin.sym} 5160 220 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5040 640 0 0 {name=MSC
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
C {devices/lab_pin.sym} 5160 640 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5040 800 0 0 {name=MUC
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
C {devices/lab_pin.sym} 5160 800 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5320 800 0 0 {name=MPDC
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
C {devices/lab_pin.sym} 5440 800 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5000 80 0 0 {name=l94 sig_type=std_logic lab=ONB}
C {devices/lab_wire.sym} 5060 125 1 0 {name=l95 sig_type=std_logic lab=NCP}
C {devices/opin.sym} 5460 450 0 0 {name=p96 lab=VCP}
C {devices/lab_wire.sym} 5060 695 1 0 {name=l97 sig_type=std_logic lab=DC}
C {devices/lab_pin.sym} 5000 640 0 0 {name=l98 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 5280 800 0 0 {name=l99 sig_type=std_logic lab=ONB}
C {devices/iopin.sym} 3200 0 0 1 {name=p100 lab=VDD}
C {devices/capa.sym} 220 1170 0 0 {name=CNG
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l101 sig_type=std_logic lab=NG}
C {devices/capa.sym} 380 1170 0 0 {name=CPG
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 380 1140 0 0 {name=l102 sig_type=std_logic lab=PG}
C {devices/capa.sym} 540 1170 0 0 {name=CVCP
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 540 1140 0 0 {name=l103 sig_type=std_logic lab=VCP}
C {devices/capa.sym} 700 1170 0 0 {name=CVG
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 1140 0 0 {name=l104 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {Follower sink} 5660 480 0 0 0.3 0.3 {}
T {four 50 nA units into TF, 200 nA
for the output stage's follower} 5660 520 0 0 0.18 0.18 {layer=8}
T {Timer sink} 6840 480 0 0 0.3 0.3 {}
T {12.5 nA for the release timer: four
unit devices in series match the
units better than one narrow device} 6840 520 0 0 0.18 0.18 {layer=8}
N 5720 610 5720 590 {}
N 5720 670 5720 690 {}
N 5680 640 5650 640 {}
N 5720 640 5760 640 {}
N 5720 770 5720 750 {}
N 5720 830 5720 850 {}
N 5680 800 5650 800 {}
N 5720 800 5760 800 {}
N 6000 610 6000 590 {}
N 6000 670 6000 690 {}
N 5960 640 5930 640 {}
N 6000 640 6040 640 {}
N 6000 770 6000 750 {}
N 6000 830 6000 850 {}
N 5960 800 5930 800 {}
N 6000 800 6040 800 {}
N 6280 610 6280 590 {}
N 6280 670 6280 690 {}
N 6240 640 6210 640 {}
N 6280 640 6320 640 {}
N 6280 770 6280 750 {}
N 6280 830 6280 850 {}
N 6240 800 6210 800 {}
N 6280 800 6320 800 {}
N 6560 610 6560 590 {}
N 6560 670 6560 690 {}
N 6520 640 6490 640 {}
N 6560 640 6600 640 {}
N 6560 770 6560 750 {}
N 6560 830 6560 850 {}
N 6520 800 6490 800 {}
N 6560 800 6600 800 {}
N 6900 610 6900 590 {}
N 6900 670 6900 690 {}
N 6860 640 6830 640 {}
N 6900 640 6940 640 {}
N 6900 770 6900 750 {}
N 6900 830 6900 850 {}
N 6860 800 6830 800 {}
N 6900 800 6940 800 {}
N 7100 770 7100 750 {}
N 7100 830 7100 850 {}
N 7060 800 7030 800 {}
N 7100 800 7140 800 {}
N 7300 770 7300 750 {}
N 7300 830 7300 850 {}
N 7260 800 7230 800 {}
N 7300 800 7340 800 {}
N 7500 770 7500 750 {}
N 7500 830 7500 850 {}
N 7460 800 7430 800 {}
N 7500 800 7540 800 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 640 0 0 {name=MSTF1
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
C {devices/lab_pin.sym} 5720 590 0 1 {name=l400 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 5720 690 0 1 {name=l401 sig_type=std_logic lab=DTF1}
C {devices/lab_pin.sym} 5650 640 0 0 {name=l402 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 5760 640 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5700 800 0 0 {name=MUTF1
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
C {devices/lab_pin.sym} 5720 750 0 1 {name=l404 sig_type=std_logic lab=DTF1}
C {devices/lab_pin.sym} 5720 850 0 1 {name=l405 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5650 800 0 0 {name=l406 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 5760 800 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5980 640 0 0 {name=MSTF2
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
C {devices/lab_pin.sym} 6000 590 0 1 {name=l408 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 6000 690 0 1 {name=l409 sig_type=std_logic lab=DTF2}
C {devices/lab_pin.sym} 5930 640 0 0 {name=l410 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 6040 640 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5980 800 0 0 {name=MUTF2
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
C {devices/lab_pin.sym} 6000 750 0 1 {name=l412 sig_type=std_logic lab=DTF2}
C {devices/lab_pin.sym} 6000 850 0 1 {name=l413 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5930 800 0 0 {name=l414 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 6040 800 0 1 {name=l415 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6260 640 0 0 {name=MSTF3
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
C {devices/lab_pin.sym} 6280 590 0 1 {name=l416 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 6280 690 0 1 {name=l417 sig_type=std_logic lab=DTF3}
C {devices/lab_pin.sym} 6210 640 0 0 {name=l418 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 6320 640 0 1 {name=l419 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6260 800 0 0 {name=MUTF3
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
C {devices/lab_pin.sym} 6280 750 0 1 {name=l420 sig_type=std_logic lab=DTF3}
C {devices/lab_pin.sym} 6280 850 0 1 {name=l421 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6210 800 0 0 {name=l422 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 6320 800 0 1 {name=l423 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6540 640 0 0 {name=MSTF4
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
C {devices/lab_pin.sym} 6560 590 0 1 {name=l424 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 6560 690 0 1 {name=l425 sig_type=std_logic lab=DTF4}
C {devices/lab_pin.sym} 6490 640 0 0 {name=l426 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 6600 640 0 1 {name=l427 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6540 800 0 0 {name=MUTF4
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
C {devices/lab_pin.sym} 6560 750 0 1 {name=l428 sig_type=std_logic lab=DTF4}
C {devices/lab_pin.sym} 6560 850 0 1 {name=l429 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6490 800 0 0 {name=l430 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 6600 800 0 1 {name=l431 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6880 640 0 0 {name=MSTT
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
C {devices/lab_pin.sym} 6900 590 0 1 {name=l432 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 6900 690 0 1 {name=l433 sig_type=std_logic lab=DTT}
C {devices/lab_pin.sym} 6830 640 0 0 {name=l434 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 6940 640 0 1 {name=l435 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6880 800 0 0 {name=MUTT1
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
C {sky130_fd_pr/nfet_01v8.sym} 7080 800 0 0 {name=MUTT2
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
C {sky130_fd_pr/nfet_01v8.sym} 7280 800 0 0 {name=MUTT3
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
C {sky130_fd_pr/nfet_01v8.sym} 7480 800 0 0 {name=MUTT4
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
C {devices/lab_pin.sym} 6900 750 0 1 {name=l440 sig_type=std_logic lab=DTT}
C {devices/lab_pin.sym} 6900 850 0 1 {name=l441 sig_type=std_logic lab=DT1}
C {devices/lab_pin.sym} 6830 800 0 0 {name=l442 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 6940 800 0 1 {name=l443 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7100 750 0 1 {name=l444 sig_type=std_logic lab=DT1}
C {devices/lab_pin.sym} 7100 850 0 1 {name=l445 sig_type=std_logic lab=DT2}
C {devices/lab_pin.sym} 7030 800 0 0 {name=l446 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 7140 800 0 1 {name=l447 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7300 750 0 1 {name=l448 sig_type=std_logic lab=DT2}
C {devices/lab_pin.sym} 7300 850 0 1 {name=l449 sig_type=std_logic lab=DT3}
C {devices/lab_pin.sym} 7230 800 0 0 {name=l450 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 7340 800 0 1 {name=l451 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7500 750 0 1 {name=l452 sig_type=std_logic lab=DT3}
C {devices/lab_pin.sym} 7500 850 0 1 {name=l453 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7430 800 0 0 {name=l454 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 7540 800 0 1 {name=l455 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 5660 940 0 0 {name=p200 lab=TF}
C {devices/iopin.sym} 6840 940 0 0 {name=p201 lab=TT}
C {devices/iopin.sym} 6840 980 0 0 {name=p202 lab=NG}
