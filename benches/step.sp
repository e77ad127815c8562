* ==============================================================================
* step.sp  Input steps of 10 dB, 10 nA to 1 uA and back
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1

* input up and down by 10 dB every 200 us from 300 us, 1 us ramps
iin     iin   0  pwl(0 1e-08
+ 300u 1e-08 301u 3.162278e-08
+ 500u 3.162278e-08 501u 1e-07
+ 700u 1e-07 701u 3.162278e-07
+ 900u 3.162278e-07 901u 1e-06
+ 1100u 1e-06 1101u 3.162278e-07
+ 1300u 3.162278e-07 1301u 1e-07
+ 1500u 1e-07 1501u 3.162278e-08
+ 1700u 3.162278e-08 1701u 1e-08)

* control pins, EN rising at 5 us
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  pwl(0 0 5u 0 5.001u {vdd})

xdut    vdd 0 iin iref iout en a1 a0 seslog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input level of each step, and alpha of ASEL codes 00, 01, 10
compose levels values 1e-08 3.162278e-08 1e-07 3.162278e-07 1e-06 3.162278e-07 1e-07 3.162278e-08 1e-08
compose alphas values 0.25 0.5 1
save vsense#branch xdut.vc

foreach code 0 1 2
  alterparam code=$code
  reset
  * at most 0.1 us a step: with longer steps the solver can jump the release latch
  * from one of its stable states to the other
  tran 0.5u 1900u 0 0.1u
  let iout = i(vsense)
  let vc = v(xdut.vc)
  wrdata step_asel{$code}.txt iout vc
  let alpha = alphas[$code]

  * 10 nA before the first edge
  meas tran settled avg iout from=280u to=300u
  let settled = settled*(settled gt 1e-15) + 1e-15*(settled le 1e-15)
  let law = 1e-07*(levels[0]/1e-07)^alpha
  let error = 20*log10(settled/law)
  echo "step code $code level 0 at 10 nA"
  echo "settled_error_db = $&error"
  let previous = settled

  let step = 1
  repeat 8
    let level = levels[step]
    let t_edge = 100e-6 + 200e-6*step
    let t_end = t_edge + 200e-6
    let t_from = t_end - 20e-6
    echo "step code $code level $&step at $&level A from $&t_edge s"

    * settled error, the mean of the last 20 us against the law; a dead output
    * is held at 1 fA so that its logarithm stays defined
    meas tran settled avg iout from=$&t_from to=$&t_end
    let settled = settled*(settled gt 1e-15) + 1e-15*(settled le 1e-15)
    let law = 1e-07*(level/1e-07)^alpha
    let error = 20*log10(settled/law)
    echo "settled_error_db = $&error"

    * settle time: the last point outside 1 dB of the settled value, from the edge
    let window = (time ge t_edge) and (time le t_end)
    let outside = (iout gt 1.122018*settled) or (iout lt 0.8912509*settled)
    let t_last = vecmax(time*outside*window)
    let settle = 1e6*(t_last - t_edge)
    let highest = vecmax(iout*window)
    let lowest = vecmin(iout*window + (1 - window))

    * settle and excursion only where the output sits within 3 dB of the law and
    * moved by the law's step within half of it; a dead output gives neither
    let change = 20*log10(settled/previous)
    let law_change = alpha*20*log10(level/levels[step - 1])
    let moved = abs(change - law_change) lt 0.5*abs(law_change)
    let live = (abs(error) lt 3) and moved
    if live
      echo "settle_us = $&settle"
      if law_change gt 0
        let overshoot = 20*log10(highest/settled)
        echo "overshoot_db = $&overshoot"
      else
        if lowest gt 0
          let undershoot = 20*log10(lowest/settled)
          echo "undershoot_db = $&undershoot"
        else
          echo "step code $code level $&step undershoot to zero or below"
        end
      end
    else
      echo "step code $code level $&step no settle or excursion figure, output off the law"
    end
    let previous = settled
    let step = step + 1
  end
end
.endc
.end
