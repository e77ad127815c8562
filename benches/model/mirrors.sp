* ==============================================================================
* mirrors.sp  Bias currents, input mirror and output stage
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/sources.spice

vdd     vdd   0  {vdd}
vsup    vsup  0  {vdd}
von     on    0  {vdd}
vonb    onb   0  0

* bias block with every unit on; IX and IW into a pair, tails at 0.3 V
xiref   vsup  iref  bench_iref
xbias   vdd 0 iref vg vcp ix iw tl1 tl2 tl3 tl4 ta1 ta2 ta3 ta4 tf vdd ng on onb on on seslog_bias
vix     ix    ixp 0
viw     iw    iwp 0
xpair   vdd 0 vg iwp ixp outp vdd vdd vdd vdd seslog_logcell
voutp   outp  0  1.3
vtails  tail  0  0.3
vtl1    tl1   tail 0
vtl2    tl2   tail 0
vtl3    tl3   tail 0
vtl4    tl4   tail 0
vta1    ta1   tail 0
vta2    ta2   tail 0
vta3    ta3   tail 0
vta4    ta4   tail 0

* input mirror into the SA of a log cell
vsweep  sweep 0  -7
bin     iin   0  I=pow(10, v(sweep))
iac     iin   0  dc 0 ac 1
xin     vdd 0 iin sal vcp on onb seslog_inmirror
vsal    sal   salp 0
xlog    vdd 0 vg salp sbl outl vdd vdd vdd vdd seslog_logcell
isbl    0     sbl 100n
voutl   outl  0  1.3

* output stage, Mc into the SB of a log cell and Mout into the next stage
vvc     vdd   vc 0.5
xout    vdd 0 vc fb iout vcp tf on onb on 0 vdd seslog_outstage
vfb     fb    fbp 0
xanti   vdd 0 vg saa fbp outa vdd vdd vdd vdd seslog_logcell
isaa    0     saa 100n
vouta   outa  0  1.3
viout   iout  iol 0
xload   iol   bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ix = i(vix)
let iw = i(viw)
let unit_log = -i(vtl1)
let unit_antilog = -i(vta1)
let gate = v(vg)
let cascode = v(vcp)
wrdata mirrors_bias.txt ix iw unit_log unit_antilog gate cascode

dc vsweep -8.1 -5.9 0.025
let input = exp(2.302585093*v(sweep))
let copy = i(vsal)
let drop = v(vdd) - v(iin)
wrdata mirrors_input.txt input copy drop

* pin admittance at 100 nA, 10 kHz
ac lin 1 10k 10k
let conductance = real(-1/v(iin))
let susceptance = imag(-1/v(iin))
wrdata mirrors_pin.txt conductance susceptance

dc vvc 0.15 1.0 0.0025
let control = v(vc)
let feedback = i(vfb)
let output = i(viout)
wrdata mirrors_output.txt control feedback output
.endc
.end
