* ==============================================================================
* model.sp  OSDI model at seven inputs, each alpha
* ==============================================================================
.control
pre_osdi $OSDI
.endc
.include $SIGNOFF_HEADER
.include $MODEL_CARD
.include $ROOT/benches/sources.spice
.param asel1=0 asel0=1

* supply and reference
vdd     vdd   0  {vdd}
vsup    vsup  0  {vdd}
xiref   vsup  iref  bench_iref

* input, three points a decade
vsweep  sweep 0  -7
bin     iin   0  I=pow(10, v(sweep))
xnorton iin   bench_norton

* control pins through 1 kOhm
vasel1  a1s   0  {asel1*vdd}
vasel0  a0s   0  {asel0*vdd}
ven     ens   0  {vdd}
ra1     a1s   a1 1k
ra0     a0s   a0 1k
ren     ens   en 1k

ndut    vdd 0 iin iref iout en a1 a0 seslog_fitted
vsense  iout  iol 0
xload   iol   bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ASEL codes 00, 01, 10 give alpha 1/4, 1/2, 1
foreach code 0 1 2
  if $code = 0
    alterparam asel1=0
    alterparam asel0=0
  end
  if $code = 1
    alterparam asel1=0
    alterparam asel0=1
  end
  if $code = 2
    alterparam asel1=1
    alterparam asel0=0
  end
  reset
  dc vsweep -8 -6 0.333333333333
  let input = exp(2.302585093*v(sweep))
  let output = i(vsense)
  let pin = v(iin)
  wrdata model_asel{$code}.txt input output pin
end
.endc
.end
