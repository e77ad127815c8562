* ==============================================================================
* enable.sp  EN low pulses while running, and the output with no input
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1 iinput=100n fall=50u width=5u

* input
iin     iin   0  {iinput}

* control pins, EN low from the fall time for the pulse width
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  pwl(0 {vdd} {fall} {vdd} {fall + 1n} 0 {fall + width} 0 {fall + width + 1n} {vdd})

xdut    vdd 0 iin iref iout en a1 a0 seslog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsense#branch xdut.xcore.run

* EN low pulses at 100 nA, alpha 1/2; the operating point has the output released
foreach width 0.5u 5u 50u
  alterparam width=$width
  reset
  * at most 0.1 us a step, so the solver never jumps the release latch
  tran 0.2u 450u 0 0.1u
  let iout = i(vsense)
  let run = v(xdut.xcore.run)
  wrdata enable_pulse_{$width}.txt iout run

  * gap: EN falling to IOUT back within 1 dB of its level before the pulse; a
  * failed meas keeps its old value, so each starts from an impossible one
  let back = -1
  let peak = -1
  meas tran before avg iout from=30u to=49u
  let back_level = before*0.891251
  meas tran muted min iout from=52u to=100u
  meas tran back when iout=back_level rise=1 from=52u
  meas tran peak max iout from=52u to=450u
  meas tran after avg iout from=430u to=450u
  let gap_us = (back - 50u)*1e6
  let muted_na = muted*1e9
  let peak_db = 20*log10(peak/before)
  let after_db = 20*log10(after/before)
  echo "pulse_$width gap_us = $&gap_us"
  echo "pulse_$width muted_na = $&muted_na"
  echo "pulse_$width peak_db = $&peak_db"
  echo "peak_db = $&peak_db"
  echo "pulse_$width end_db = $&after_db"
end

* no input at each alpha, EN high throughout
alterparam fall=10m
alterparam iinput=0
foreach code 0 1 2
  alterparam code=$code
  reset
  tran 1u 2m 0 0.1u
  let iout = i(vsense)
  wrdata enable_open_asel{$code}.txt iout
  meas tran open avg iout from=1.8m to=2m
  meas tran open_early avg iout from=0.8m to=1m
  let open_na = open*1e9
  let open_early_na = open_early*1e9
  echo "open_asel$code iout_na = $&open_na (0.8 to 1 ms: $&open_early_na)"
end
.endc
.end
