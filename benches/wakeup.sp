* ==============================================================================
* wakeup.sp  Output after EN rises, three inputs, each alpha
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1 iinput=100n

* input
iin     iin   0  {iinput}

* control pins, EN rising at 10 us
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  pwl(0 0 10u 0 10.001u {vdd})

xdut    vdd 0 iin iref iout en a1 a0 seslog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 1 2
  alterparam code=$code
  foreach level 10n 100n 1u
    alterparam iinput=$level
    reset
    * at most 0.1 us a step, so the solver never jumps the release latch
    tran 0.2u 400u 0 0.1u
    let iout = i(vsense)
    let vc = v(xdut.vc)
    wrdata wakeup_asel{$code}_{$level}.txt iout vc
  end
end
.endc
.end
