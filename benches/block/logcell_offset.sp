* ==============================================================================
* logcell_offset.sp  Slice 1 input offset of the drawn log cell
* ==============================================================================

vdd     vdd   0     {vdd}
vsup    vsup  0     {vdd}
vg      vg    0     0.3

* pfet current sources into the log pair: 100 nA into SA, swept into SB
iref_a  gate_a 0    100n
xdia    gate_a gate_a vsup vsup sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrca   sa     gate_a vsup vsup sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_b  gate_b 0    100n
xdib    gate_b gate_b vsup vsup sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcb   sb     gate_b vsup vsup sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slice 1 on from a 50 nA nfet sink; the other tails held off at VDD
itail   vsup   gate_t 50n
xdit    gate_t gate_t 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink   t1     gate_t 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output held at the slice's own mirror node, so that the output conductance
* adds no offset of its own
eout    held   0     xcell.mr1 0 1
vout    held   out   0

xcell   vdd 0 vg sa sb out t1 vdd vdd vdd seslog_logcell

.control
set num_threads=1
dc iref_b 40n 250n 1n
let iout = -i(vout)
let vin = v(sa) - v(sb)
wrdata logcell_offset.txt vin iout
let gm = -deriv(iout) / deriv(vin)

* More SB current raises SB and lowers the A side's input, so the current
* that the cell delivers into the held output rises through zero once. A crossed or dead
* slice finds no rising crossing, and the run fails.
meas dc offset find vin when iout=0 rise=1
meas dc gm_zero find gm when iout=0 rise=1
let offset_mv = offset * 1e3
let gm_us = gm_zero * 1e6
echo "offset_mv = $&offset_mv"
echo "gm_us = $&gm_us"
.endc
.end
