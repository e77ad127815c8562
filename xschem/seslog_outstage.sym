v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* seslog_outstage.sym  Output stage and loop compensation
* ------------------------------------------------------------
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
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VC dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=FB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IOUT dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=VCP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ON dir=in}
T {VDD} -75 -6 0 0 0.2 0.2 {}
T {VC} -75 14 0 0 0.2 0.2 {}
T {FB} 75 -6 0 1 0.2 0.2 {}
T {IOUT} 75 14 0 1 0.2 0.2 {}
T {VCP} -75 34 0 0 0.2 0.2 {}
T {ON} -75 54 0 0 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 90 0 0 0.2 0.2 {hcenter=true}
