* ==============================================================================
* noise.sp  Output and input-referred noise, 100 Hz to 8 kHz
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1 iinput=100n

* input with the small-signal drive that the noise is referred to
iin     iin   0  dc {iinput} ac 1

* control pins
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  {vdd}

xdut    vdd 0 iin iref iout en a1 a0 seslog

* IOUT current as a voltage of 1 V per A, outside the macro
hsense  nsense 0 vsense 1

* KLU gives wrong noise figures, so this deck takes the sparse solver
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* shell variables carry the operating point into the noise plots
foreach code 0 1 2
  set alpha = 0.25
  if $code = 1
    set alpha = 0.5
  end
  if $code = 2
    set alpha = 1
  end
  foreach level 10n 100n 1u
    destroy all
    alterparam code=$code
    alterparam iinput=$level
    reset
    op
    let input = $level
    let output = abs(i(vsense))
    let ideal = 100n*exp($alpha*ln(input/100n))
    let error = 20*log10(output/ideal)
    let expected_gain = $alpha*ideal/input
    set input = "$&input"
    set output = "$&output"
    set error = "$&error"
    set expected_gain = "$&expected_gain"

    * spectra and per-device sums over the band
    noise v(nsense) iin dec 20 100 8k 1
    setplot previous
    let gain_spectrum = onoise_spectrum/inoise_spectrum
    wrdata noise_asel{$code}_{$level}.txt onoise_spectrum inoise_spectrum gain_spectrum
    let gain = gain_spectrum[0]
    set gain = "$&gain"
    setplot next

    * bench parts: the 10 GOhm input source, the reference mirror and the load
    let source_out = onoise_total_r.xnorton.rshunt
    let source_in = inoise_total_r.xnorton.rshunt
    let reference_out = sqrt(onoise_total.m.xiref.xdiode.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xiref.xout.msky130_fd_pr__pfet_01v8^2)
    let reference_in = sqrt(inoise_total.m.xiref.xdiode.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xiref.xout.msky130_fd_pr__pfet_01v8^2)
    let load_out = onoise_total.m.xload.xdiode.msky130_fd_pr__nfet_01v8
    let load_in = inoise_total.m.xload.xdiode.msky130_fd_pr__nfet_01v8
    let own_out = sqrt(onoise_total^2 - source_out^2 - reference_out^2 - load_out^2)
    let own_in = sqrt(inoise_total^2 - source_in^2 - reference_in^2 - load_in^2)

    * The gain of a power law is alpha times Iout over Iin. A dead or wrong
    * output gives no noise figures. Both tests are written so that a test
    * that cannot be evaluated also prints none.
    let gain_ratio = $gain/$expected_gain
    set figures = 0
    if abs($error) lt 3
      if abs(log10(gain_ratio)) lt 0.301
        set figures = 1
      end
    end
    if $figures = 1
      let shot_ratio = own_out/sqrt(2*1.602177e-19*$output*(8k - 100))
      let snr = 20*log10($input/own_in)
      let own_out_pa = own_out*1e12
      let own_in_pa = own_in*1e12
      let source_pa = source_in*1e12
      let reference_pa = reference_in*1e12
      echo "noise case: code $code, input $level"
      echo "noise_gain = $gain"
      echo "output_noise_pa = $&own_out_pa"
      echo "input_noise_pa = $&own_in_pa"
      echo "source_noise_pa = $&source_pa"
      echo "reference_noise_pa = $&reference_pa"
      echo "output_shot_ratio = $&shot_ratio"
      echo "snr_db = $&snr"
    else
      echo "noise: no figures at code $code, $level (output $error dB from the law, gain $gain against $expected_gain)"
    end
  end
end
.endc
.end
