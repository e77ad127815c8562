* ==============================================================================
* slice.sp  One OTA slice, its tanh slope, range and offset
* ==============================================================================
.include ../../spice/seslog.spice
.param common=1.05

but     ut 0  V={8.617333e-5*(temper+273.15)}
rut     ut 0  1meg

vdd     vdd  0  {vdd}
vg      vg   0  0.3

* differential input about the common mode
vdiff   diff 0  0
ea      sa   cm diff 0  0.5
eb      sb   cm diff 0 -0.5
vcm     cm   0  {common}

* one slice on, 50 nA tail; the other three tails held off at VDD
itail   t1   0  50n
vout    out  0  1.2
xcell   vdd 0 vg sa sb out t1 vdd vdd vdd seslog_logcell

.control
set num_threads=1
dc vdiff -0.4 0.4 0.002
let ut = v(ut)
let iout = -i(vout)
let gm = deriv(iout)
meas dc gm0 find gm at=0
let m = 50n/(2*gm0*ut[0])
meas dc offset when iout=0
let offset_mv = offset*1e3
let halfgm = gm0/2
meas dc edge when gm=halfgm cross=last
let range_mv = edge*1e3
echo "slice_m = $&m"
echo "slice_offset_mv = $&offset_mv"
echo "slice_linear_range_mv = $&range_mv"
.endc
.end
