* ==============================================================================
* balance.sp  Output at Iin = Ix, alpha 1/2
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1

* input at Ix
iin     iin   0  100n

* control pins
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  {vdd}

xdut    vdd 0 iin iref iout en a1 a0 seslog

.control
set num_threads=1
op
let error = 20*log10(i(vsense)/100n)
echo "error_db = $&error"
.endc
.end
