Burst at a change of alpha
==========================

Changing ASEL while the macro ran threw a burst into IOUT (finding M2 of the design review). The
slices that a change turns on have their mirror nodes MR at about 1.58 V and sink current from VC
before those nodes come down, and the tail switches in the bias tree kick NG by about 12 mV within
1 ns of the pin edge, which moves every bias current and the follower's source TF with it. The asel
bench (benches/asel.sp, schematic leaves with the extracted log cell) measured excursions outside
the band of the old and new final values of up to 6.0 dB at 10 nA, 13.8 dB at 100 nA and 7.2 dB at
1 uA at tt, and settle times of 27 to 70 us. Slices that turn off leave a slow tail of about 0.5 dB
that lasts 100 to 170 us.

The log cell stays as drawn. The gate of Mout is held instead. A new leaf, seslog_hold, opens a
switch between TF and Mout's gate for about 100 us after any edge on the ASEL pins, and the gate of
Mout then keeps its last value. Five faults were met on the way, each in a scratch run at tt or
ff_hot:

- The first hold opened 12 ns after the pin edge, while TF had already moved by 10 mV. An
  always-on resistive pair between TF and the switch (pfet_01v8_lvt, gate at VSS, with
  nfet_01v8_lvt, gate at VDD) makes Mout's gate lag TF by 0.1 to 0.4 us, so the fast kick is not
  held. A single pfet in its place was 30 MOhm at ss_cold and 1 uA, where TF sits at 0.64 V, and the
  output then took 50 us to follow the end of the hold.
- With pull-up devices of L = 0.15 the timer never left the hold at ff_hot: the off pfets leak
  4 nA a um there, more than the 12.5 nA sink. All logic pfets of the leaf have L = 0.25.
- A switch that closed in a few ns shared the held gate's charge with TF, which kicked the loop,
  and the fast swing of Mout's gate reached IOUT through its drain capacitance: dips of 0.8 dB at
  ff_hot. The switch now closes over several us, HOLD falling at 12.5 nA.
- A 50 nA unit that let HOLD fall to VSS entered triode at the end of the ramp and kicked NG by
  about 2 mV, a 1 dB dip at ff_hot 5 us after the hold. An lvt clamp on the unit's drain, as in the
  release timer, keeps it saturated.
- The hold's eight sink units first had the bias tree's size (W = 2, L = 20). Their 2.7 pF of gate
  on NG slowed the bias at wake-up: the release moved from 119 to 142 us after EN at tt and the
  wake-up peak reached +3.3 dB. With units of W/L = 0.5/5 the wakeup bench at tt gives 119.4 us and
  +1.58 dB, against 119.0 us and +1.45 dB before the hold.

The hold is enabled only after the release (RUNB low), so power-up, wake-up and ASEL changes while
EN is low start no hold. doc/architecture.rst section 3.1 gives the design and its figures.

The units of W/L = 0.5/5 carried less current than the bias tree's at the slow corner, and the hold
lasted 157 us at ss_cold (129 us at tt, 105 us at ff_hot, asel bench). The function bench changes
ASEL with 150 us steps and reads the last 10 us of each, so at ss_cold two of its points still read
the held value (+30.1 dB) and the function row failed there. Units of W/L = 1/10 bring the asel
settle time to 128 us at tt, 137 us at ss_cold and 115 us at ff_hot, and the function bench at
ss_cold to +0.78 dB at worst. The wakeup bench then gives 136.0 us and +0.69 dB at ss_cold and
130.0 us and +2.69 dB at ff_hot (``signoff sim`` at each corner, log cell extracted).
