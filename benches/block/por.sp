* ==============================================================================
* por.sp  Supply detector threshold, active and power-down current
* ==============================================================================
.include ../../spice/seslog.spice

vdd     vdd   0  {vdd}
vonbs   onbs  0  0
ronb    onbs  onb 1k

* NG from an ideal 100 nA into the two unit diodes of the bias tree
iunit   vdd   ng  100n
xdiodea ng    ng  0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodeb ng    ng  0 0 sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the reference draws from VDD, so the detector's own current is read apart
vpor    vdd   vp  0
xdut    vp 0 ng onb por porb seslog_por

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* threshold on a rising supply
dc vdd 0.5 2.0 1m
let release = v(porb) - 0.5*v(vdd)
meas dc release_v find v(vdd) when release=0 cross=last
let ng_v = v(ng)
wrdata por_dc.txt ng_v porb
echo "release_v = $&release_v"

* current with EN high, then in power-down with the reference off
tran 1u 200u
let idet = i(vpor)
meas tran active avg idet from=150u to=200u
let active_na = active*1e9
echo "active_na = $&active_na"
let supply = @vdd[dc]
alter vonbs dc = $&supply
alter iunit dc = 0
tran 1u 200u
let idet = i(vpor)
meas tran leak avg idet from=150u to=200u
let leak_na = leak*1e9
echo "powerdown_na = $&leak_na"
.endc
.end
