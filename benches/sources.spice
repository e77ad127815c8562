* ==============================================================================
* sources.spice  Bench reference, input impedance and load
* ==============================================================================

* reference source, a 1:1 pfet mirror of an ideal 100 nA on its own supply
.subckt bench_iref SUPPLY IREF
iideal  gate 0 100n
xdiode  gate gate SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout    IREF gate SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_iref

* input source impedance, 10 GOhm in parallel with 1 pF
.subckt bench_norton IIN
rshunt  IIN 0 10G
cshunt  IIN 0 1p
.ends bench_norton

* next stage on IOUT, an nfet diode and 0.2 pF
.subckt bench_load IOUT
xdiode  IOUT IOUT 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload   IOUT 0 0.2p
.ends bench_load
