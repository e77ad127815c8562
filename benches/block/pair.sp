* ==============================================================================
* pair.sp  Source slope of the log pair against W/L
* ==============================================================================
.param lch=0.5

* thermal voltage from the run temperature
but     ut 0  V={8.617333e-5*(temper+273.15)}
rut     ut 0  1meg

vdd     vdd  0  {vdd}
vg      g    0  0.3
vsweep  sweep 0 -7

* W/L of 70, 500, 1000 and 2000 (the log cell's MA and MB)
bin1    0 s1  I=pow(10, v(sweep))
bin2    0 s2  I=pow(10, v(sweep))
bin3    0 s3  I=pow(10, v(sweep))
bin4    0 s4  I=pow(10, v(sweep))
xm1     0 g s1 vdd sky130_fd_pr__pfet_01v8 W=35   L=0.5 nf=7  ad=8.7  as=11.6 pd=48.4 ps=64.6
xm2     0 g s2 vdd sky130_fd_pr__pfet_01v8 W=250  L=0.5 nf=25 ad=36.3 as=37.7 pd=265  ps=275
xm3     0 g s3 vdd sky130_fd_pr__pfet_01v8 W=500  L=0.5 nf=25 ad=72.5 as=75.4 pd=514  ps=535
xm4     0 g s4 vdd sky130_fd_pr__pfet_01v8 W=1000 L=0.5 nf=50 ad=145  as=151  pd=1014 ps=1055

.control
set num_threads=1
dc vsweep -8.1 -5.9 0.02
let ut = v(ut)
let dlni = deriv(v(sweep))*2.302585093
foreach n 1 2 3 4
  let k = deriv(v(s{$n}))/dlni/ut
  meas dc k10n find k at=-8
  meas dc k100n find k at=-7
  meas dc k1u find k at=-6
  meas dc vs100n find v(s{$n}) at=-7
  echo "pair{$n}_k_10n = $&k10n"
  echo "pair{$n}_k_100n = $&k100n"
  echo "pair{$n}_k_1u = $&k1u"
  echo "pair{$n}_vs_100n = $&vs100n"
end
.endc
.end
