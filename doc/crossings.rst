=========================
Seslog corner crossings
=========================

The specification's ranges allow corners that the sign-off run does not hold, so the shortest
benches of the macro are run outside CI at six crossings. Four come from the ranges themselves:
ff at 70 C and 1.62 V, ss at 0 C and 1.98 V, ss with low resistors and capacitors, and ff with high
ones. The other two are the kit's skew cards, sf at 0 C and 1.62 V and fs at 70 C and 1.98 V, which
move pfet_01v8_lvt further than ss and ff and set the edges of the VC window and of the release
timer.

``make crossings`` writes a scratch copy of signoff/seslog.toml with the six crossings as extra
corners under build/crossings/, runs the transfer, load, function, loop, ac, wakeup and powerdown
benches at each of them with ``signoff sim``, and rewrites doc/crossings_table.rst from the figures
the benches print. The log cell is simulated from its extracted layout there too. The table marks
each figure outside its limit, and any run that failed, and it is committed as written.

The crossing that comes closest is ss at 0 C and 1.98 V. The higher supply lifts the log pair's
sources through the body effect, which raises the source slope k at the low end of the range, and
conformance at 10 nA rises by about 0.14 dB over ss_cold, to +1.01 dB, just over the row. That
case is held in signoff/pending while it misses the row, because the locked corners do not include
it. The thinnest margins elsewhere are VC over the OTA floor at sf (0.117 V against 0.1 V) and VDD − VC
at fs (0.226 V against 0.2 V), which the output stage trades against each other.
