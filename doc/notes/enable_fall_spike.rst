Output spike at each fall of EN
===============================

Every fall of EN puts a spike of about 2 ns into IOUT: 3.4 uA (2.2 fC) at tt, 100 nA and α = 1/2,
in a transient of the EN edge with steps of at most 5 ns (scratch deck on the sign-off harness, log
cell extracted). The enable bench records, at steps of at most 0.1 us, show peaks of about 3.0, 1.0
and 5.6 uA at tt, ss_cold and ff_hot. The landing before the supply detector and the hold shows the
same spike.

Cause
-----

In power-down XMPDC pulls VCP to VSS. It is a W = 1, L = 0.5 nfet, so VCP falls from 1.12 V to 0.1 V
within about 5 ns, while the output mute switch is still closed (RUNB rises on its L = 15 driver over
microseconds). The output cascode XMOC turns hard on, and the charge of Mout's drain node NO passes
through it and the closed mute switch into IOUT.

Fix
---

Not mended. A long pull-down on VCP (L = 20), or a mute switch that opens ahead of VCP's fall, should
spread the charge over a microsecond or more. Either needs the power-down, wake-up and power-up
benches rerun at every corner. The item stands in signoff/pending.
