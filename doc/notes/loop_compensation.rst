Loop compensation
=================

With a 4 pF MIM capacitor at VC the antilog loop crossed over at 14 kHz and the 30 nA bandwidth
was 15 to 23 kHz, short of the 20 kHz row. The capacitor was cut to 32 x 32 um (about 2 pF). The
crossover at Iout = 10 nA is now 17 to 19 kHz with 52 to 54 degrees of margin, and the 30 nA
bandwidth is 24 to 35 kHz. The lead-zero resistor of the plan was left out because the margin met
the row without it, and a zero near the crossover would need about 2 MOhm of poly.

The loop bench first used a loop-gain formula copied from a voltage and current injection recipe
whose sign conventions did not match ngspice's branch currents, and it returned the inverse of the
loop gain. It now uses Middlebrook's double-injection formula, T = (Tv Ti - 1)/(Tv + Ti + 2), checked
on a transconductor-and-capacitor loop whose gain is known in closed form.
