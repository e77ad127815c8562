* ==============================================================================
* macro.sp  Transistor macro at seven inputs, each alpha
* ==============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/seslog.spice
.include $ROOT/benches/fixture.spice
.param code=1

* input, three points a decade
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
  dc vsweep -8 -6 0.333333333333
  let input = exp(2.302585093*v(sweep))
  let output = i(vsense)
  let pin = v(iin)
  wrdata macro_asel{$code}.txt input output pin
end
.endc
.end
