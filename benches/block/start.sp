* ==============================================================================
* start.sp  Release timer delay, crossbar current and power-down leakage
* ==============================================================================
.include ../../spice/seslog.spice

vdd     vdd   0  {vdd}

* EN rising at 10 us, falling at 250 us, rising again at 270 us
vons    ons   0  pwl(0 0 10u 0 10.001u {vdd} 250u {vdd} 250.001u 0 270u 0 270.001u {vdd})
vonbs   onbs  0  pwl(0 {vdd} 10u {vdd} 10.001u 0 250u 0 250.001u {vdd} 270u {vdd} 270.001u 0)
ron     ons   on   1k
ronb    onbs  onb  1k

* 12.5 nA sink on TT, a mirror of an ideal reference switched by ON
iunit   vdd   ng   12.5n
xdiode  ng    ng   0    0  sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsink   tt    ts   0
xsink   ts    ng   sw   0  sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch sw    on   0    0  sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the reference diode draws from VDD, so the timer's own current is read apart
vtimer  vdd   vt   0
xdut    vt 0 tt ng on onb run runb seslog_start

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 450u
let itimer = i(vtimer)
let isink = i(vsink)
let tmr = v(tt)
let det = v(xdut.det)
let run = v(run)
let runb = v(runb)
wrdata start.txt tmr det run runb itimer isink

* release after each EN edge
let half = v(vdd)[0]/2
meas tran run_first when v(run)=half rise=1
meas tran runb_first when v(runb)=half fall=1
meas tran run_second when v(run)=half rise=2
let release_first = (run_first - 10u)*1e6
let release_second = (run_second - 270u)*1e6
let gap_us = (run_first - runb_first)*1e6
echo "release_us = $&release_first"
echo "release_us = $&release_second"
echo "release_run_after_runb_us = $&gap_us"

* output edges, RUNB falling ahead of RUN
let low_edge = 0.1*v(vdd)[0]
let high_edge = 0.9*v(vdd)[0]
meas tran runb_high when v(runb)=high_edge fall=1
meas tran runb_low when v(runb)=low_edge fall=1
meas tran run_low when v(run)=low_edge rise=1
meas tran run_high when v(run)=high_edge rise=1
let runb_fall_us = (runb_low - runb_high)*1e6
let run_rise_us = (run_high - run_low)*1e6
echo "runb_fall_us = $&runb_fall_us"
echo "run_rise_us = $&run_rise_us"

* states held before EN, after the release and in power-down
meas tran run_off max run from=1u to=10u
meas tran runb_off min runb from=1u to=10u
meas tran run_on min run from=200u to=250u
meas tran runb_on max runb from=200u to=250u
meas tran run_down max run from=255u to=270u
echo "powerdown_run_v = $&run_off"
echo "powerdown_runb_v = $&runb_off"
echo "released_run_v = $&run_on"
echo "released_runb_v = $&runb_on"
echo "cleared_run_v = $&run_down"

* sink current and timer current on the first ramp
meas tran sink_mid avg isink from=30u to=60u
meas tran crossbar_peak max itimer from=11u to=200u
meas tran crossbar_charge integ itimer from=11u to=200u
meas tran leak avg itimer from=2u to=9u
let sink_na = sink_mid*1e9
let crossbar_peak_ua = crossbar_peak*1e6
let crossbar_charge_pc = crossbar_charge*1e12
let leak_na = leak*1e9
echo "timer_sink_na = $&sink_na"
echo "timer_crossbar_peak_ua = $&crossbar_peak_ua"
echo "timer_crossbar_charge_pc = $&crossbar_charge_pc"
echo "timer_powerdown_na = $&leak_na"
.endc
.end
