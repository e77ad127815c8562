v {xschem version=3.4.7 file_version=1.2
* ============================================================
* seslog_hold.sym  Output hold through a change of alpha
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
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=ASEL1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ASEL0 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=NG dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=RUNB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=HOLD dir=out}
B 5 97.5 17.5 102.5 22.5 {name=HOLDB dir=out}
T {VDD} -75 -6 0 0 0.2 0.2 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {ASEL1} -75 34 0 0 0.2 0.2 {}
T {ASEL0} -75 54 0 0 0.2 0.2 {}
T {NG} -75 74 0 0 0.2 0.2 {}
T {RUNB} -75 94 0 0 0.2 0.2 {}
T {HOLD} 75 -6 0 1 0.2 0.2 {}
T {HOLDB} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 130 0 0 0.2 0.2 {hcenter=true}
