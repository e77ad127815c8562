Charge dump at the release of the output switch
===============================================

The first run of the release timer with the whole macro used the series switch XMMU alone
(pfet_01v8, W = 20, L = 0.5, nf = 2, gate RUNB) between the output cascode XMOC and IOUT, and a latch
whose outputs switched in a few nanoseconds. The loop had settled behind the switch in every case,
yet the wakeup bench printed +13.9 to +55.0 dB at tt. The trace at alpha 1/2 and 100 nA shows a spike
of 6.3 uA lasting about 10 ns at the release and nothing after it. While the switch is open, Mout and
XMOC charge their drains to VDD and Mout falls into triode, so the charge on those nodes and the
channel charge of the wide switch are dumped into IOUT when RUNB falls.

A steering switch XMMD (pfet_01v8, gate RUN, from the XMOC drain to VSS) keeps Mout's current flowing
while the output is held, so the drain node stays at its running level (1.08 V at tt and 1 uA). With
XMMU and XMMD at W = 20 the peaks fell to +0.4 to +12.7 dB, and with both at W = 1, L = 0.5 to +0.02
to +5.5 dB (scratch, tt). What was left is the gate charge of the two switches on edges of a few
nanoseconds, worst at alpha 1/2 and 1 uA.

The timer's outputs were then given slow edges. RUNB falls in about 0.5 us through L = 15 drivers
into 1 pF, and RUN rises about 1.5 us later, once RUNB is down, into a second 1 pF. With both pF
loads the wake-up peaks stay within +2.6 dB in all 27 cases at tt, ss_cold and ff_hot (scratch).
A first try with 0.5 pF on RUN left +3.5 dB at ff_hot, alpha 1, 10 nA.
