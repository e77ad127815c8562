* ==============================================================================
* ac.sp  small-signal bandwidth at 30 nA input, each alpha
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param asel1=0 asel0=1

* supply and reference
vdd     vdd   0  {vdd}
vsup    vsup  0  {vdd}
xiref   vsup  iref  bench_iref

* input at 30 nA with a small-signal drive
iin     iin   0  dc 30n ac 1
xnorton iin   bench_norton

* control pins through 1 kOhm
vasel1  a1s 0  {asel1*vdd}
vasel0  a0s 0  {asel0*vdd}
ven     ens 0  {vdd}
ra1     a1s a1 1k
ra0     a0s a0 1k
ren     ens en 1k

xdut    vdd 0 iin iref iout en a1 a0 seslog
vsense  iout iol 0
xload   iol bench_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
  ac dec 50 10 10meg
  let magnitude = abs(i(vsense))
  wrdata ac_asel{$code}.txt magnitude
end
.endc
.end
