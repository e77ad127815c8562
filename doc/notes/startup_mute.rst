Output mute on the low-threshold cascode
========================================

A start-up mute was tried by pulling the gate of the output cascode XMOC (pfet_01v8_lvt, W/L = 20/0.5)
to VDD until a timer released it. At tt and ss_cold the output stayed under 1 nA while muted, but at
ff_hot the cascode still passed up to 85 nA with its gate at its source, so the loop's own overshoot
reached IOUT (+17.9 dB at alpha 1, 10 nA). A mute has to open a standard-threshold device, or hold the
gate of Mout apart from VC, and not rely on a low-threshold cascode at 0 V gate-source.

A supply step was also found to move IOUT mainly through VC, not through VG. Four times the VG
current halved the VG dip (119 to 61 mV at tt) and left the step at -3.0/+2.7 dB, because VC followed
VDD by only 163 of 180 mV and the 17 mV left across Mc and Mout sets the error.
