Log pair source slope
=====================

A first sweep of pfet_01v8 pairs gave a source slope k of 1.3 to 2.0 at W/L of 70 and below,
and barely moved when the width was raised through an m= factor on the kit subcircuit. The m=
copies were not taken up by alterparam in that sweep, so every size ran as one device. The sweep
was redone with W and nf, and the pair was sized from it at W = 1000 um, L = 0.5 um (W/L = 2000),
where k stays between 1.03 and 1.34 at tt over 10 nA to 1 uA (pair bench,
``signoff sim signoff/seslog.toml pair``).
