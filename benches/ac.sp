* ==============================================================================
* ac.sp  Small-signal bandwidth at 30 nA input, each alpha
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1

* input at 30 nA with a small-signal drive
iin     iin   0  dc 30n ac 1

* control pins
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  {vdd}

xdut    vdd 0 iin iref iout en a1 a0 seslog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2
  alterparam code=$code
  reset
  ac dec 50 10 10meg
  let magnitude = abs(i(vsense))
  wrdata ac_asel{$code}.txt magnitude
end
.endc
.end
