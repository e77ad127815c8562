* ==============================================================================
* powerdown.sp  supply current with EN low
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param asel1=0 asel0=1 iinput=0

* supply and reference
vdd     vdd   0  {vdd}
vsup    vsup  0  {vdd}
xiref   vsup  irefs bench_iref
viref   irefs iref 0

* input off, then 1 uA
iin     iin   0  {iinput}
xnorton iin   bench_norton

* control pins through 1 kOhm
vasel1  a1s 0  {asel1*vdd}
vasel0  a0s 0  {asel0*vdd}
ven     ens 0  0
ra1     a1s a1 1k
ra0     a0s a0 1k
ren     ens en 1k

xdut    vdd 0 iin iref iout en a1 a0 seslog
vsense  iout iol 0
xload   iol bench_load

.control
set num_threads=1

* no input: supply current into VDD and IREF
tran 1u 200u
let supply = -i(vdd) + i(viref)
meas tran supply_mean avg supply from=150u to=200u
let supply_na = supply_mean*1e9
echo "supply_na = $&supply_na"

* 1 uA into IIN: the pin must stay within the rails
alterparam iinput=1u
reset
tran 1u 200u
meas tran pin_v avg v(iin) from=150u to=200u
echo "iin_pin_v = $&pin_v"
.endc
.end
