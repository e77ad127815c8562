* ==============================================================================
* powerdown.sp  Supply current with EN low
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1 iinput=0

* input off, then 1 uA
iin     iin   0  {iinput}

* control pins
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  0

xdut    vdd 0 iin iref iout en a1 a0 seslog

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
