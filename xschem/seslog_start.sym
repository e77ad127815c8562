v {xschem version=3.4.7 file_version=1.2
* ============================================================
* seslog_start.sym  Release timer of the output switch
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
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=TT dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=NG dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=ON dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=ONB dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=POR dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=PORB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=RUN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=RUNB dir=out}
T {VDD} -75 -6 0 0 0.2 0.2 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {TT} -75 34 0 0 0.2 0.2 {}
T {NG} -75 54 0 0 0.2 0.2 {}
T {ON} -75 74 0 0 0.2 0.2 {}
T {ONB} -75 94 0 0 0.2 0.2 {}
T {POR} -75 114 0 0 0.2 0.2 {}
T {PORB} -75 134 0 0 0.2 0.2 {}
T {RUN} 75 -6 0 1 0.2 0.2 {}
T {RUNB} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 170 0 0 0.2 0.2 {hcenter=true}
