* ==============================================================================
* loop.sp  antilog loop gain by double injection
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param iinput=10n

* supply and reference
vdd     vdd   0  {vdd}
vsup    vsup  0  {vdd}
xiref   vsup  iref  bench_iref

* input sets Iout, alpha 1
iin     iin   0  {iinput}
xnorton iin   bench_norton

* control pins through 1 kOhm
vasel1  a1s 0  {vdd}
vasel0  a0s 0  0
ven     ens 0  {vdd}
ra1     a1s a1 1k
ra0     a0s a0 1k
ren     ens en 1k

* macro as in spice/seslog.spice, with a 0 V probe between the OTA outputs and
* the output stage's VC; a current probe injects at the OTA side
xctrl     vdd 0 en a1 a0 on onb u1 u2                                  seslog_ctrl
xbias     vdd 0 iref vg vcp ix iw tl1 tl2 tl3 tl4 ta1 ta2 ta3 ta4
+         on onb u1 u2                                                 seslog_bias
xin       vdd 0 iin sal vcp on                                         seslog_inmirror
xlog      vdd 0 vg sal ix vco tl1 tl2 tl3 tl4                          seslog_logcell
xantilog  vdd 0 vg iw fb vco ta1 ta2 ta3 ta4                           seslog_logcell
xout      vdd vcs fb iout vcp on                                       seslog_outstage
vprobe    vcs vco dc 0 ac 0
iprobe    0 vco dc 0 ac 0
vsense  iout iol 0
xload   iol bench_load

.control
set num_threads=1

* Middlebrook's double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2)
foreach level 10n 1u
  alterparam iinput=$level
  reset
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 1 10meg
  let tv = -v(vco)/v(vcs)
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 10meg
  let into_stage = -i(vprobe)
  let ti = (1 - into_stage)/into_stage
  let gain = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac crossover when gain_db=0
  meas ac phase_at_crossover find phase at=crossover
  let margin = 180 + phase_at_crossover
  echo "crossover_hz = $&crossover"
  echo "phase_margin_deg = $&margin"
end
.endc
.end
