* ==============================================================================
* fixture.spice  Bench harness around the macro
* ==============================================================================
.include sources.spice

* ASEL bits of the code: 0 gives alpha 1/4, 1 gives 1/2, 2 and 3 give 1
.func asel1_of(code) {floor(code/2)}
.func asel0_of(code) {code - 2*floor(code/2)}

* supply and reference
vdd     vdd   0  {vdd}
vsup    vsup  0  {vdd}
xiref   vsup  irefs bench_iref
viref   irefs iref  0

* input source impedance
xnorton iin   bench_norton

* control pins through 1 kOhm
ra1     a1s   a1 1k
ra0     a0s   a0 1k
ren     ens   en 1k

* sense and next stage
vsense  iout  iol 0
xload   iol   bench_load
