OTA output conductance
======================

The exponent came out 3.7 % low at alpha 1 (6 % at ff_hot), where the two cells are identical and
the exponent should be exact. The slices' output conductance (2.9 nS each, set by the weak-inversion
drain-induced barrier lowering of the nfet_01v8_lvt inputs, and nearly independent of L in the kit
card) turned the 0.28 V swing of VC into an error current. A self-cascode (nfet_01v8_lvt,
W/L = 200, gate shared with the input) now sits on each input device and cuts the conductance to
about 1 nS. The exponent error fell to -1.7 to -2.2 % at every corner.
