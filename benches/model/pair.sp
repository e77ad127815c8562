* ==============================================================================
* pair.sp  Log pair source voltage against its current
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/sources.spice

* thermal voltage from the run temperature
but     ut    0  V={8.617333e-5*(temper+273.15)}
rut     ut    0  1meg

* gate bias from the macro's own bias block
vdd     vdd   0  {vdd}
vsup    vsup  0  {vdd}
von     on    0  {vdd}
vonb    onb   0  0
xiref   vsup  iref  bench_iref
xbias   vdd 0 iref vg vcp ix iw tl1 tl2 tl3 tl4 ta1 ta2 ta3 ta4 vdd vdd ng on onb on on seslog_bias
vtails  tail  0  0.3
rix     ix    tail 1
riw     iw    tail 1
rtl1    tl1   tail 1
rtl2    tl2   tail 1
rtl3    tl3   tail 1
rtl4    tl4   tail 1
rta1    ta1   tail 1
rta2    ta2   tail 1
rta3    ta3   tail 1
rta4    ta4   tail 1

* pair MA of one log cell; its slices are held off by tails at VDD
vsweep  sweep 0  -7
bin     0     sa  I=pow(10, v(sweep))
isb     0     sb  100n
vout    out   0  1.3
xcell   vdd 0 vg sa sb out vdd vdd vdd vdd seslog_logcell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep -8.1 -5.9 0.025
let current = exp(2.302585093*v(sweep))
let source = v(sa)
let thermal = v(ut)
let gate = v(vg)
wrdata pair.txt current source thermal gate
.endc
.end
