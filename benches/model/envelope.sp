* ==============================================================================
* envelope.sp  One-second envelope record on the OSDI model
* ==============================================================================
.control
pre_osdi $OSDI
.endc
.include $SIGNOFF_HEADER
.include $MODEL_CARD
.include $ROOT/benches/sources.spice

* supply and reference
vdd     vdd   0  {vdd}
vsup    vsup  0  {vdd}
xiref   vsup  iref  bench_iref

* envelope, in A as volts
venv    env   0  pwl($ENVELOPE)
renv    env   0  1meg

* input, the envelope with its ripple, through the bench's source impedance
bin     iin   0  I=v(env)*(1 + $DEPTH*sin(6.283185307179586*$RIPPLE*time))
xnorton iin   bench_norton

* control pins through 1 kOhm
vasel1  a1s   0  {$ASEL1*vdd}
vasel0  a0s   0  {$ASEL0*vdd}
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

* time step bounded for the ripple
tran $STEP $STOP 0 $STEP
let source = v(env)*(1 + $DEPTH*sin(6.283185307179586*$RIPPLE*time))
let output = i(vsense)
let pin = v(iin)
wrdata envelope_asel$CODE.txt source output pin
.endc
.end
