=========================
Seslog corner crossings
=========================

The specification's ranges allow corners that the sign-off run does not hold, so the shortest
benches of the macro were run once outside CI at four crossings: ff at 70 C and 1.62 V, ss at 0 C
and 1.98 V, ss with low resistors and capacitors, and ff with high ones. The first two ran with
``signoff sim signoff/seslog.toml BENCH --corner CORNER --at vdd=VOLTS``. The passive crossings ran
through a scratch copy of the configuration with two extra corners, kept under build/ and not in
the tree. All figures are from the schematic.

1. Results
==========

The table lists the worst figure of each bench at each crossing. Every figure meets its row.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff 70 C 1.62 V
     - ss 0 C 1.98 V
     - ss, low R and C
     - ff, high R and C
     - Limit
   * - conformance (dB)
     - −0.40 to +0.64
     - −0.13 to +0.91
     - −0.26 to +0.76
     - −0.30 to +0.75
     - ±1
   * - exponent error (%)
     - −2.16
     - −2.08
     - −2.07
     - −2.20
     - ±5
   * - function error (dB)
     - −0.47 to +0.64
     - −0.38 to +0.90
     -
     -
     - ±1
   * - phase margin (degrees)
     - 52.9
     - 54.1
     - 51.4
     - 55.8
     - ≥ 45
   * - bandwidth at 30 nA (kHz)
     - 24.4
     - 28.1
     - 30.6
     - 22.1
     - ≥ 20 at ss_cold
   * - wake-up (µs)
     - 60
     - 60
     -
     -
     - ≤ 200
   * - power-down current (nA)
     - 1.12
     - 0.27
     -
     -
     - ≤ 50
   * - OTA tail node, lowest (V)
     - 0.238
     - 0.306
     - 0.262
     - 0.281
     -

ss at 0 C and 1.98 V is the closest crossing, with +0.91 dB at 10 nA. The higher supply lifts the
log pair's sources through the body effect, which raises the source slope k at the low end of the
range. This case is kept here as a recorded result. It is not a sign-off row, because the locked
corners do not include it.
