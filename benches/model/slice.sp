* ==============================================================================
* slice.sp  Log cell OTA slices, one, two and four on
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/sources.spice
.param u1=1 u2=1

but     ut    0  V={8.617333e-5*(temper+273.15)}
rut     ut    0  1meg

* bias block; the log cell's tails switch as in the macro
vdd     vdd   0  {vdd}
vsup    vsup  0  {vdd}
von     on    0  {vdd}
vonb    onb   0  0
vu1     u1    0  {u1*vdd}
vu2     u2    0  {u2*vdd}
xiref   vsup  iref  bench_iref
xbias   vdd 0 iref vg vcp ix iw tl1 tl2 tl3 tl4 ta1 ta2 ta3 ta4 vdd vdd ng on onb u1 u2 seslog_bias
vtails  tail  0  0.3
riw     iw    tail 1
rta1    ta1   tail 1
rta2    ta2   tail 1
rta3    ta3   tail 1
rta4    ta4   tail 1

* common mode: a pair source carrying IX, as SB of the log cell does
xcommon vdd 0 vg cmx ix outc vdd vdd vdd vdd seslog_logcell
icmx    0     cmx 100n
voutc   outc  0  1.3
ecm     cm    0  ix 0 1

* differential input about the common mode
vdiff   diff  0  0
ea      sa    cm diff 0  0.5
eb      sb    cm diff 0 -0.5
vout    vdd   out 0.5
xcell   vdd 0 vg sa sb out tl1 tl2 tl3 tl4 seslog_logcell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* U1 and U2 low, U1 high, both high: one, two and four slices on
foreach slices 1 2 4
  if $slices = 1
    alterparam u1=0
    alterparam u2=0
  end
  if $slices = 2
    alterparam u1=1
    alterparam u2=0
  end
  if $slices = 4
    alterparam u1=1
    alterparam u2=1
  end
  reset

  * output 0.15 V to 0.95 V below VDD, the span of VC
  dc vdiff -0.12 0.12 0.002 vout 0.15 0.95 0.025
  let sunk = i(vout)
  let thermal = v(ut)
  let drain_v = v(out)
  wrdata slice_on{$slices}.txt sunk thermal drain_v
end
.endc
.end
