v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
seslog_inmirror.sch  Cascoded input current mirror
============================================================} -120 -190 0 0 0.4 0.4 {}
T {Input mirror} 180 -60 0 0 0.3 0.3 {}
T {80 um2 for 2 % matching
W/L of 5 keeps 1 uA near
weak inversion} 170 106 0 1 0.18 0.18 {layer=8}
T {cascode, weak inversion up
to 1 uA for a small VGS swing} 170 246 0 1 0.18 0.18 {layer=8}
T {Power-down switches} 640 -60 0 0 0.3 0.3 {}
T {turns the output cascode off
in power-down} 790 106 0 0 0.18 0.18 {layer=8}
T {input diode path keeps
conducting in power-down} 790 246 0 0 0.18 0.18 {layer=8}
T {standard-threshold pfet beside MSN,
so VCPO reaches VCP near VDD} 1050 166 0 0 0.18 0.18 {layer=8}
T {Estimated wire loads} 180 430 0 0 0.3 0.3 {}
T {Kept until the cell is drawn.} 180 464 0 0 0.18 0.18 {layer=8}
T {wire load estimate} 235 598 0 0 0.18 0.18 {layer=8}
N -100 0 860 0 {}
N 100 80 200 80 {}
N 100 220 200 220 {}
N 480 80 580 80 {}
N 480 220 580 220 {}
N 200 0 200 50 {}
N 480 0 480 50 {}
N 200 110 200 190 {}
N 480 110 480 190 {}
N 240 80 440 80 {}
N 340 80 340 300 {}
N 200 300 340 300 {}
N 200 250 200 300 {}
N 0 300 200 300 {}
N 240 220 280 220 {}
N 400 220 440 220 {}
N 480 250 480 340 {}
N 480 340 1000 340 {}
N 760 80 860 80 {}
N 760 220 860 220 {}
N 760 0 760 50 {}
N 760 110 760 190 {}
N 700 80 720 80 {}
N 700 80 700 220 {}
N 700 220 720 220 {}
N 660 150 700 150 {}
N 760 250 760 280 {}
N 980 160 980 190 {}
N 980 250 980 280 {}
N 900 220 940 220 {}
N 980 220 1020 220 {}
N 220 590 220 620 {}
N 380 590 380 620 {}
N 540 590 540 620 {}
N -100 620 600 620 {}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 220 80 0 1 {name=MM1
W=20
L=4
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 220 0 1 {name=MC1
W=20
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 460 80 0 0 {name=MM2
W=20
L=4
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 220 0 0 {name=MC2
W=20
L=0.5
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
C {devices/lab_pin.sym} 100 80 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 220 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 220 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 200 150 1 0 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 480 150 1 0 {name=l7 sig_type=std_logic lab=N2}
C {devices/ipin.sym} 0 300 0 0 {name=p8 lab=IIN}
C {devices/lab_pin.sym} 280 220 0 1 {name=l9 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 400 220 0 0 {name=l10 sig_type=std_logic lab=VCPO}
C {devices/opin.sym} 1000 340 0 0 {name=p11 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 740 80 0 0 {name=MSP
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
C {sky130_fd_pr/nfet_01v8.sym} 740 220 0 0 {name=MSN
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
C {devices/lab_pin.sym} 860 80 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 220 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 760 150 1 0 {name=l14 sig_type=std_logic lab=VCPO}
C {devices/lab_pin.sym} 660 150 0 0 {name=l15 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 760 280 0 1 {name=l16 sig_type=std_logic lab=VCP}
C {devices/ipin.sym} 0 420 0 0 {name=p17 lab=VCP}
C {devices/ipin.sym} 0 460 0 0 {name=p18 lab=ON}
C {devices/capa.sym} 220 560 0 0 {name=CIIN
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 220 530 0 0 {name=l19 sig_type=std_logic lab=IIN}
C {devices/capa.sym} 380 560 0 0 {name=CN1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 380 530 0 0 {name=l20 sig_type=std_logic lab=N1}
C {devices/capa.sym} 540 560 0 0 {name=CN2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 540 530 0 0 {name=l21 sig_type=std_logic lab=N2}
C {devices/iopin.sym} -100 620 0 1 {name=p22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=MSQ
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
C {devices/lab_pin.sym} 980 160 0 1 {name=l23 sig_type=std_logic lab=VCPO}
C {devices/lab_pin.sym} 980 280 0 1 {name=l24 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 900 220 0 0 {name=l25 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} 0 500 0 0 {name=p27 lab=ONB}
