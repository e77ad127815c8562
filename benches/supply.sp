* ==============================================================================
* supply.sp  Supply step and supply rejection, 100 nA, alpha 1/2
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1 vhigh={1.8 + 0} vlow={1.62 + 0}

* input
iin     iin   0  100n

* control pins from the fixture's fixed supply
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  {vdd}

* the macro alone on the stepped supply, its reference on a fixed 1.8 V; the
* fixture's own reference stays unconnected
vmacro  vdds  0  dc {vhigh} ac 1 pwl(0 {vhigh} 200u {vhigh} 201u {vlow} 400u {vlow} 401u {vhigh})
vfixed  vref  0  {1.8 + 0}
xref    vref  irefm bench_iref
xdut    vdds 0 iin irefm iout en a1 a0 seslog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* step down at 200 us, up at 400 us
tran 0.1u 600u
let iout = i(vsense)
let vc = v(xdut.vc)
let vg = v(xdut.xcore.vg)
let vmacro = v(vdds)
wrdata supply_step.txt iout vc vg vmacro
meas tran before avg iout from=180u to=200u
meas tran low avg iout from=380u to=400u
meas tran after avg iout from=580u to=600u
meas tran down_min min iout from=200u to=400u
meas tran down_max max iout from=200u to=400u
meas tran up_min min iout from=400u to=600u
meas tran up_max max iout from=400u to=600u
let down_low = 20*log10(down_min/before)
let down_high = 20*log10(down_max/before)
let up_low = 20*log10(up_min/low)
let up_high = 20*log10(up_max/low)
let step_down = down_low
if abs(down_high) > abs(down_low)
  let step_down = down_high
end
let step_up = up_low
if abs(up_high) > abs(up_low)
  let step_up = up_high
end
let before_error = 20*log10(before/100n)
let shift = 20*log10(low/before)
let recovered = 20*log10(after/before)
echo "step_down_db = $&step_down"
echo "step_up_db = $&step_up"
echo "supply_dc_shift_db = $&shift"
echo "supply_recovered_db = $&recovered"
echo "supply_before_error_db = $&before_error"

* rejection, 1 V on the macro's supply against the operating point
op
let idc = abs(i(vsense))
ac dec 20 100 1meg
let rejection = 100*mag(i(vsense))/op1.idc
wrdata supply_rejection.txt rejection
meas ac rejection_1k find rejection at=1k
meas ac rejection_10k find rejection at=10k
meas ac rejection_100k find rejection at=100k
echo "supply_rejection_pct_per_v = $&rejection_1k"
echo "supply_rejection_pct_per_v = $&rejection_10k"
echo "supply_rejection_pct_per_v = $&rejection_100k"
.endc
.end
