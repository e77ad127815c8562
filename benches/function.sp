* ==============================================================================
* function.sp  Whole macro and logic, each alpha, three inputs
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice

* input steps 10 nA, 100 nA, 1 uA at each alpha, 1 us ramps
iin     iin   0  pwl(0 1e-08
+ 305.000u 1e-08 306.000u 1e-07
+ 455.000u 1e-07 456.000u 1e-06
+ 605.000u 1e-06 606.000u 1e-08
+ 755.000u 1e-08 756.000u 1e-07
+ 905.000u 1e-07 906.000u 1e-06
+ 1055.000u 1e-06 1056.000u 1e-08
+ 1205.000u 1e-08 1206.000u 1e-07
+ 1355.000u 1e-07 1356.000u 1e-06)

* control pins
vasel1  a1s 0  pwl(0 0
+ 305.000u 0 305.001u 0
+ 455.000u 0 455.001u 0
+ 605.000u 0 605.001u 0
+ 755.000u 0 755.001u 0
+ 905.000u 0 905.001u 0
+ 1055.000u 0 1055.001u {vdd}
+ 1205.000u {vdd} 1205.001u {vdd}
+ 1355.000u {vdd} 1355.001u {vdd})
vasel0  a0s 0  pwl(0 0
+ 305.000u 0 305.001u 0
+ 455.000u 0 455.001u 0
+ 605.000u 0 605.001u {vdd}
+ 755.000u {vdd} 755.001u {vdd}
+ 905.000u {vdd} 905.001u {vdd}
+ 1055.000u {vdd} 1055.001u 0
+ 1205.000u 0 1205.001u 0
+ 1355.000u 0 1355.001u 0)
ven     ens 0  pwl(0 0 5u 0 5.001u {vdd})

xdut    vdd 0 iin iref iout en a1 a0 seslog

.control
set num_threads=1
* at most 0.1 us a step: with longer steps the solver can jump the release latch
* from one of its stable states to the other
tran 0.5u 1505.000u 0 0.1u
let iout = i(vsense)

* settled points, each averaged over the last 10 us of its step
meas tran iout0 avg iout from=295.000u to=305.000u
let error0 = 20*log10(iout0/5.623413e-08)
echo "error_db = $&error0"
meas tran iout1 avg iout from=445.000u to=455.000u
let error1 = 20*log10(iout1/1.000000e-07)
echo "error_db = $&error1"
meas tran iout2 avg iout from=595.000u to=605.000u
let error2 = 20*log10(iout2/1.778279e-07)
echo "error_db = $&error2"
meas tran iout3 avg iout from=745.000u to=755.000u
let error3 = 20*log10(iout3/3.162278e-08)
echo "error_db = $&error3"
meas tran iout4 avg iout from=895.000u to=905.000u
let error4 = 20*log10(iout4/1.000000e-07)
echo "error_db = $&error4"
meas tran iout5 avg iout from=1045.000u to=1055.000u
let error5 = 20*log10(iout5/3.162278e-07)
echo "error_db = $&error5"
meas tran iout6 avg iout from=1195.000u to=1205.000u
let error6 = 20*log10(iout6/1.000000e-08)
echo "error_db = $&error6"
meas tran iout7 avg iout from=1345.000u to=1355.000u
let error7 = 20*log10(iout7/1.000000e-07)
echo "error_db = $&error7"
meas tran iout8 avg iout from=1495.000u to=1505.000u
let error8 = 20*log10(iout8/1.000000e-06)
echo "error_db = $&error8"
.endc
.end
