* ==============================================================================
* pins.sp  IIN and IREF pin voltages over the input range
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1

* input, 20 points a decade over two decades
vsweep  sweep 0  -7
bin     iin   0  I=pow(10, v(sweep))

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
  dc vsweep -8 -6 0.05
  * pin voltages first, since the current vector below replaces node iin
  let iin_v = v(iin)
  let iref_v = v(iref)
  let iin = exp(2.302585093*v(sweep))
  let iout = i(vsense)
  wrdata pins_asel{$code}.txt iin iout iin_v iref_v

  * A pin voltage counts only while the macro follows its law. A dead mirror
  * lets the current source pull IIN below ground, which would read as a wide
  * compliance. The tests are written so that one that cannot be evaluated
  * prints no figures either.
  let alpha = 0.25
  if $code = 1
    let alpha = 0.5
  end
  if $code = 2
    let alpha = 1
  end
  let ideal = 100n*exp(alpha*ln(iin/100n))
  let worst = vecmax(abs(20*log10(abs(iout)/ideal)))
  let iin_low = vecmin(iin_v)
  let iin_high = vecmax(iin_v)
  let iref_low = vecmin(iref_v)
  let iref_high = vecmax(iref_v)
  set figures = 0
  if worst lt 3
    if iin_low gt 0.1
      set figures = 1
    end
  end
  if $figures = 1
    echo "iin_pin_low_v = $&iin_low"
    echo "iin_pin_high_v = $&iin_high"
    echo "iref_pin_low_v = $&iref_low"
    echo "iref_pin_high_v = $&iref_high"
  else
    echo "pins: no figures at code $code (output $&worst dB from the law, IIN down to $&iin_low V)"
  end
end
.endc
.end
