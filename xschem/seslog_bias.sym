v {xschem version=3.4.7 file_version=1.2
* ============================================================
* seslog_bias.sym  Reference mirrors, tail sinks and cascode bias
* ============================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 360 80 360 {}
L 4 -80 -20 -80 360 {}
L 4 80 -20 80 360 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 -100 240 -80 240 {}
L 4 -100 260 -80 260 {}
L 4 -100 280 -80 280 {}
L 4 -100 300 -80 300 {}
L 4 -100 320 -80 320 {}
L 4 -100 340 -80 340 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=IREF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VG dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VCP dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IX dir=out}
B 5 97.5 57.5 102.5 62.5 {name=IW dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=TL1 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=TL2 dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=TL3 dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=TL4 dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=TA1 dir=inout}
B 5 -102.5 157.5 -97.5 162.5 {name=TA2 dir=inout}
B 5 -102.5 177.5 -97.5 182.5 {name=TA3 dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=TA4 dir=inout}
B 5 -102.5 217.5 -97.5 222.5 {name=TF dir=inout}
B 5 -102.5 237.5 -97.5 242.5 {name=TT dir=inout}
B 5 -102.5 257.5 -97.5 262.5 {name=NG dir=inout}
B 5 -102.5 277.5 -97.5 282.5 {name=ON dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=ONB dir=in}
B 5 -102.5 317.5 -97.5 322.5 {name=U1 dir=in}
B 5 -102.5 337.5 -97.5 342.5 {name=U2 dir=in}
T {VDD} -75 -6 0 0 0.2 0.2 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {IREF} -75 34 0 0 0.2 0.2 {}
T {VG} 75 -6 0 1 0.2 0.2 {}
T {VCP} 75 14 0 1 0.2 0.2 {}
T {IX} 75 34 0 1 0.2 0.2 {}
T {IW} 75 54 0 1 0.2 0.2 {}
T {TL1} -75 54 0 0 0.2 0.2 {}
T {TL2} -75 74 0 0 0.2 0.2 {}
T {TL3} -75 94 0 0 0.2 0.2 {}
T {TL4} -75 114 0 0 0.2 0.2 {}
T {TA1} -75 134 0 0 0.2 0.2 {}
T {TA2} -75 154 0 0 0.2 0.2 {}
T {TA3} -75 174 0 0 0.2 0.2 {}
T {TA4} -75 194 0 0 0.2 0.2 {}
T {TF} -75 214 0 0 0.2 0.2 {}
T {TT} -75 234 0 0 0.2 0.2 {}
T {NG} -75 254 0 0 0.2 0.2 {}
T {ON} -75 274 0 0 0.2 0.2 {}
T {ONB} -75 294 0 0 0.2 0.2 {}
T {U1} -75 314 0 0 0.2 0.2 {}
T {U2} -75 334 0 0 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 370 0 0 0.2 0.2 {hcenter=true}
