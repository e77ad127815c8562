Guards in the noise and pin benches
===================================

The first noise bench (benches/noise.sp) tested the operating point with ``if abs($error) > 3``
and printed its figures in the else branch. The current source of the input has no current
vector at the operating point, so ``let input = abs(i(iin))`` failed, the shell variables built on
it stayed empty, and the condition became ``abs() > 3``. ngspice reports the syntax error, takes
the condition as false and runs the else branch, so the bench printed noise figures with an empty
SNR instead of none. A ``let`` holding ``<`` or ``>`` fails as well, since the shell reads them as
redirections.

Both benches now compare with ``lt`` and ``gt`` inside nested ``if`` blocks that set a flag only
when every test passes, and print their figures only under that flag. The input level is taken
from the loop variable. With EN held low, the noise bench prints no figure at 100 nA (output
−94 dB from the law, gain 1e-10) and the pin bench none at any α.

The pin bench met a second trap. ``let iin = ...`` in a DC plot replaces the vector of node iin,
so ``v(iin)`` read afterwards returned the input current, about 1e-8, and the guard on the pin
voltage refused it. The pin voltages are now read before the current vector is made.
