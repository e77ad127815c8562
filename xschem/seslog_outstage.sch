v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
seslog_outstage.sch  Output stage and loop compensation
------------------------------------------------------------} -120 -190 0 0 0.4 0.4 {}
T {Compensation} 60 -60 0 0 0.3 0.3 {}
T {loop compensation, 2 pF sets
the crossover near 18 kHz;
no lead zero needed} 135 112 0 0 0.18 0.18 {layer=8}
T {Power-down} 300 -60 0 0 0.3 0.3 {}
T {pulls VC to VDD in power-down,
the zero state of the loop} 410 176 0 0 0.18 0.18 {layer=8}
T {Output mirror} 770 -60 0 0 0.3 0.3 {}
T {equal pair, W/L 1 holds VC above
the OTA floor at 1 uA at ss and 0 C
and under VDD - 0.19 V at 10 nA at ff} 690 106 0 1 0.18 0.18 {layer=8}
T {equal pair, W/L 1 holds VC above
the OTA floor at 1 uA at ss and 0 C
and under VDD - 0.19 V at 10 nA at ff} 1030 106 0 0 0.18 0.18 {layer=8}
T {cascode, weak inversion up
to 1 uA for a small VGS swing} 690 246 0 1 0.18 0.18 {layer=8}
T {cascode, weak inversion up
to 1 uA for a small VGS swing} 1030 246 0 0 0.18 0.18 {layer=8}
T {Estimated wire loads} 180 500 0 0 0.3 0.3 {}
T {Remove these once the cell layout is drawn.} 180 534 0 0 0.18 0.18 {layer=8}
T {wire load estimate} 275 668 0 0 0.18 0.18 {layer=8}
T {wire load estimate} 415 668 0 0 0.18 0.18 {layer=8}
T {wire load estimate} 555 668 0 0 0.18 0.18 {layer=8}
N -100 0 1200 0 {}
N 120 0 120 60 {}
N 120 120 120 320 {}
N 380 150 480 150 {}
N 380 0 380 120 {}
N 380 180 380 320 {}
N 320 150 340 150 {}
N 620 80 720 80 {}
N 620 220 720 220 {}
N 1000 80 1100 80 {}
N 1000 220 1100 220 {}
N 720 0 720 50 {}
N 1000 0 1000 50 {}
N 720 110 720 190 {}
N 1000 110 1000 190 {}
N 760 80 960 80 {}
N 860 80 860 320 {}
N -40 320 860 320 {}
N 760 220 800 220 {}
N 920 220 960 220 {}
N 1000 250 1000 380 {}
N 1000 380 1300 380 {}
N 720 250 720 400 {}
N -40 400 720 400 {}
N 220 700 640 700 {}
N 260 660 260 700 {}
N 400 660 400 700 {}
N 540 660 540 700 {}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=VDD}
C {devices/ipin.sym} -40 320 0 0 {name=p2 lab=VC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 90 2 0 {name=CC
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 150 0 0 {name=MPU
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
C {devices/lab_pin.sym} 480 150 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 150 0 0 {name=l6 sig_type=std_logic lab=ON}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 80 0 1 {name=MC
W=20
L=20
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 220 0 1 {name=MCC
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 80 0 0 {name=MOUT
W=20
L=20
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 220 0 0 {name=MOC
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
C {devices/lab_pin.sym} 620 80 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 220 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 80 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 720 150 1 0 {name=l11 sig_type=std_logic lab=NC}
C {devices/lab_wire.sym} 1000 150 1 0 {name=l12 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 800 220 0 1 {name=l13 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 920 220 0 0 {name=l14 sig_type=std_logic lab=VCP}
C {devices/opin.sym} 1300 380 0 0 {name=p15 lab=IOUT}
C {devices/opin.sym} -40 400 0 1 {name=p16 lab=FB}
C {devices/ipin.sym} -40 520 0 0 {name=p17 lab=VCP}
C {devices/ipin.sym} -40 560 0 0 {name=p18 lab=ON}
C {devices/lab_pin.sym} 220 700 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/capa.sym} 260 630 0 0 {name=CVC
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 600 0 0 {name=l20 sig_type=std_logic lab=VC}
C {devices/capa.sym} 400 630 0 0 {name=CNC
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 600 0 0 {name=l21 sig_type=std_logic lab=NC}
C {devices/capa.sym} 540 630 0 0 {name=CNO
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 540 600 0 0 {name=l22 sig_type=std_logic lab=NO}
