* ==============================================================================
* power.sp  supply power at 100 nA input, alpha 1/2
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param asel1=0 asel0=1

* supply and reference
vdd     vdd   0  {vdd}
vsup    vsup  0  {vdd}
xiref   vsup  irefs bench_iref
viref   irefs iref 0

* input at 100 nA
iin     iin   0  100n
xnorton iin   bench_norton

* control pins through 1 kOhm
vasel1  a1s 0  {asel1*vdd}
vasel0  a0s 0  {asel0*vdd}
ven     ens 0  {vdd}
ra1     a1s a1 1k
ra0     a0s a0 1k
ren     ens en 1k

xdut    vdd 0 iin iref iout en a1 a0 seslog
vsense  iout iol 0
xload   iol bench_load

.control
set num_threads=1
tran 0.2u 100u
let supply = -i(vdd) + i(viref)
let power = supply*v(vdd)
meas tran power_mean avg power from=80u to=100u
let power_uw = power_mean*1e6
echo "supply_uw = $&power_uw"
.endc
.end
