* ==============================================================================
* supply.sp  Supply step and supply rejection, 100 nA, alpha 1/2
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice

* 180 mV steps inside the supply range: down from 1.8 and 1.98 V, up from 1.62 V
.param code=1 vstart={vdd} vother={vdd < 1.71 ? vdd + 0.18 : vdd - 0.18}

* input
iin     iin   0  100n

* control pins from the fixture's fixed supply
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  {vdd}

* the macro alone on the stepped supply, its reference on the corner's fixed
* supply; the fixture's own reference stays unconnected
vmacro  vdds  0  dc {vstart} ac 1 pwl(0 {vstart} 200u {vstart} 201u {vother} 400u {vother} 401u {vstart})
vfixed  vref  0  {vdd}
xref    vref  irefm bench_iref
xdut    vdds 0 iin irefm iout en a1 a0 seslog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* step at 200 us and back at 400 us
save vsense#branch xdut.vc xdut.xcore.vg vdds
tran 0.1u 600u
let iout = i(vsense)
let vc = v(xdut.vc)
let vg = v(xdut.xcore.vg)
let vmacro = v(vdds)
wrdata supply_step.txt iout vc vg vmacro

* rejection, 1 V on the macro's supply against the operating point
op
let idc = abs(i(vsense))
ac dec 20 100 1meg
let rejection = 100*mag(i(vsense))/op1.idc
wrdata supply_rejection.txt rejection
.endc
.end
