* ==============================================================================
* wide.sp  Transfer curve, 1 nA to 10 uA, each alpha
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1

* input, 10 points a decade over four decades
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
  dc vsweep -9 -5 0.1
  let pin_v = v(iin)
  let iin = exp(2.302585093*v(sweep))
  let iout = i(vsense)
  let vc_v = v(xdut.vc)
  wrdata wide_asel{$code}.txt iin iout vc_v pin_v
  let points = length(iin)
  echo "wide_points = $&points"
end
.endc
.end
