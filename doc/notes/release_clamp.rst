Release timer ramp and the bias line
====================================

With the timer's capacitor discharged all the way to VSS, the 12.5 nA sink on TT fell into triode
about 60 us after the release. Its gate charge moved the bias line NG by 1 mV, every OTA tail and VG
followed, and Iout at 10 nA bumped by 7 % (dip and overshoot) at every corner. A pfet that pulled TMR
back to VDD once RUNB was low removed the bump, but gave the release latch a second DC solution with
both NOR gates half on. Every bench that starts with EN high then began in that state, and the power
bench read 8.8 uW, 1.5 uA of it in the latch.

The pfet was replaced by an nfet_01v8_lvt clamp from VDD into TMR with its gate on NG. It holds the
ramp near 0.2 V, under the detector's threshold and above the sink's compliance, so the sink stays
saturated and TMR low after the release, and with EN high the released state is the only DC solution.
The wake-up record then stays within 0.3 % after the release, and power at tt reads 3.19 uW.

The function bench, stepping up to 0.5 us, then showed the output released about 20 us after EN at
ff_hot, and again at tt before the latch nodes had any capacitance. With a 0.1 us step the same run
held the latch until the timer fired at 121 us, so the solver had jumped the latch between its two
stable states. The latch nodes now carry 10 fF wire-load estimates, and the function and wakeup
benches step at most 0.1 us.
