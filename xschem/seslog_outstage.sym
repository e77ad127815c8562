v {xschem version=3.4.7 file_version=1.2
* ============================================================
* seslog_outstage.sym  Level-shifted output stage and output mute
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
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VC dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=FB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IOUT dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=VCP dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TF dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=ON dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=RUNB dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=RUN dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=HOLD dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=HOLDB dir=in}
T {VDD} -75 -6 0 0 0.2 0.2 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {VC} -75 34 0 0 0.2 0.2 {}
T {FB} 75 -6 0 1 0.2 0.2 {}
T {IOUT} 75 14 0 1 0.2 0.2 {}
T {VCP} -75 54 0 0 0.2 0.2 {}
T {TF} -75 74 0 0 0.2 0.2 {}
T {ON} -75 94 0 0 0.2 0.2 {}
T {RUNB} -75 114 0 0 0.2 0.2 {}
T {RUN} -75 134 0 0 0.2 0.2 {}
T {HOLD} -75 154 0 0 0.2 0.2 {}
T {HOLDB} -75 174 0 0 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 210 0 0 0.2 0.2 {hcenter=true}
