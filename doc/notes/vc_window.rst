VC window at the corners
========================

Two corners pulled VC in opposite directions. At ff_hot and 10 nA, VC sat 0.17 V under VDD, the
OTA's output-side load left saturation and the error reached +1.6 dB at alpha 1. At ss_cold and
1 uA with alpha 1, VC fell to 0.76 V, under the self-cascodes' floor, the loop gain dropped to
-1 dB and Iout clipped by 1.6 dB. Mc and Mout became pfet_01v8_lvt W/L = 20/20, which holds VC at
0.83 V at ss_cold and 1 uA, and the OTA loads became W/L = 10/20, in weak inversion, which keeps them
saturated with 0.19 V across them at ff_hot. All three corners then held the function row within
-0.49 to +0.77 dB.
