* ==============================================================================
* powerup.sp  Output after a supply ramp with EN already high
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1 iinput=100n

* host sink on IIN, a cascoded nfet mirror of an ideal reference, so the pin is
* never driven below VSS while VDD is still low. Both mirror drains sit at
* 0.15 V under cascodes biased by a replica, which holds the copy within
* 0.03 dB for pin voltages of 0.3 to 1.3 V at every corner.
ihost   vsup  hin {iinput}
ibias   vsup  hcas {iinput}
vhold   hdrain 0  0.15
xhrep   hcas  hcas hdrain 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhcref  hin   hcas href   0 sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhmref  href  hin  0      0 sky130_fd_pr__nfet_01v8     W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhcout  iin   hcas hout   0 sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xhmout  hout  hin  0      0 sky130_fd_pr__nfet_01v8     W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* EN and the ASEL bits that are one tied to the ramping supply
ven     ens   vdd 0
easel1  a1s   0   vdd 0 {asel1_of(code)}
easel0  a0s   0   vdd 0 {asel0_of(code)}

xdut    vdd 0 iin iref iout en a1 a0 seslog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsense#branch vdd xdut.xcore.porb

* the record runs 600 us past the end of each ramp
foreach ramp 10u 1m
  foreach code 1 2
    alterparam code=$code
    foreach level 10n 100n 1u
      alterparam iinput=$level
      reset
      let supply = @vdd[dc]
      let ramp_end = $ramp
      let stop = ramp_end + 600u
      alter @vdd[pwl] = [ 0 0 $&ramp_end $&supply ]
      alter @vsup[pwl] = [ 0 0 $&ramp_end $&supply ]
      * the operating point takes the DC value, so it is set to the unpowered level too
      alter @vdd[dc] = 0
      alter @vsup[dc] = 0
      * at most 0.1 us a step, so the solver never jumps the release latch
      tran 0.2u $&stop 0 0.1u
      let iout = i(vsense)
      let supply_v = v(vdd)
      let porb = v(xdut.xcore.porb)
      wrdata powerup_{$ramp}_asel{$code}_{$level}.txt iout supply_v porb
    end
  end
end
.endc
.end
