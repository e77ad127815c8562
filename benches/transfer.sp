* ==============================================================================
* transfer.sp  DC transfer, 10 nA to 1 uA, each alpha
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

* ASEL codes 00, 01, 10 give alpha 1/4, 1/2, 1
foreach code 0 1 2
  alterparam code=$code
  reset
  dc vsweep -8 -6 0.05
  let iin = exp(2.302585093*v(sweep))
  let iout = i(vsense)
  let tail_v = v(xdut.xcore.tl1)
  let vc_v = v(xdut.vc)
  wrdata transfer_asel{$code}.txt iin iout tail_v vc_v
  let tail_min = vecmin(tail_v)
  echo "tail_node_min_v = $&tail_min"

  * VC window: under VDD at the lowest output, over the log OTA's floor at the
  * highest; the floor is the self-cascode node plus 0.1 V of saturation
  let top_margin = vecmin(v(vdd) - vc_v)
  let floor_margin = vecmin(vc_v - v(xdut.xcore.xlog.sc1a)) - 0.1
  echo "vc_top_margin_v = $&top_margin"
  echo "vc_floor_margin_v = $&floor_margin"
end
.endc
.end
