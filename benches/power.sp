* ==============================================================================
* power.sp  Supply power at 100 nA input, alpha 1/2
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1

* input at 100 nA
iin     iin   0  100n

* control pins
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  {vdd}

xdut    vdd 0 iin iref iout en a1 a0 seslog

.control
set num_threads=1
* EN is high from the operating point, whose only solution has the output
* released, so the record is flat; the late window keeps the mean clear of the
* first steps
tran 0.2u 300u
let supply = -i(vdd) + i(viref)
let power = supply*v(vdd)
meas tran power_mean avg power from=280u to=300u
let power_uw = power_mean*1e6
echo "supply_uw = $&power_uw"
.endc
.end
