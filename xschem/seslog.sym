v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* seslog.sym  Power-law compressor macro
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=IIN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IREF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=IOUT dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=EN dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=ASEL1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=ASEL0 dir=in}
T {VDD} -75 -6 0 0 0.2 0.2 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {IIN} -75 34 0 0 0.2 0.2 {}
T {IREF} -75 54 0 0 0.2 0.2 {}
T {IOUT} 75 -6 0 1 0.2 0.2 {}
T {EN} -75 74 0 0 0.2 0.2 {}
T {ASEL1} -75 94 0 0 0.2 0.2 {}
T {ASEL0} -75 114 0 0 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 150 0 0 0.2 0.2 {hcenter=true}
