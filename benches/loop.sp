* ==============================================================================
* loop.sp  Antilog loop gain by double injection
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=2 iinput=10n

* input sets Iout, alpha 1
iin     iin   0  {iinput}

* control pins
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  {vdd}

* core with a 0 V probe between the OTA side and the output-stage side of VC;
* a current probe injects at the OTA side
xdut    vdd 0 iin iref iout en a1 a0 vco vcs seslog_core
vprobe  vcs   vco dc 0 ac 0
iprobe  0     vco dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Middlebrook's double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2)
foreach level 10n 100n 1u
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
  let gain_re = real(gain)
  let gain_im = imag(gain)
  wrdata loop_{$level}.txt gain_re gain_im
end
.endc
.end
