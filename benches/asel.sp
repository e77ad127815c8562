* ==============================================================================
* asel.sp  Output through every change of alpha, three inputs
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param iinput=100n

* input
iin     iin   0  {iinput}

* ASEL codes 0, 1, 2, 0, 2, 1, 0 from 400 us, one change every 400 us with
* 1 ns edges; 1 to 2 and 2 to 1 move both bits at the same instant
vasel1  a1s   0  pwl(0 0
+ 800u 0 800.001u {vdd}
+ 1200u {vdd} 1200.001u 0
+ 1600u 0 1600.001u {vdd}
+ 2000u {vdd} 2000.001u 0)
vasel0  a0s   0  pwl(0 0
+ 400u 0 400.001u {vdd}
+ 800u {vdd} 800.001u 0
+ 2000u 0 2000.001u {vdd}
+ 2400u {vdd} 2400.001u 0)

* EN rising at 10 us
ven     ens   0  pwl(0 0 10u 0 10.001u {vdd})

xdut    vdd 0 iin iref iout en a1 a0 seslog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsense#branch a1 a0 vdd xdut.vc

foreach level 10n 100n 1u
  alterparam iinput=$level
  reset
  * at most 0.1 us a step, so the solver never jumps the release latch
  tran 0.2u 2800u 0 0.1u
  let iout = i(vsense)
  let vc = v(xdut.vc)
  wrdata asel_{$level}.txt iout a1 a0 vdd vc
end
.endc
.end
