================
Seslog datasheet
================

1. Function
===========

Seslog computes Iout = Iw·(Iin/Ix)^α in current mode, with Ix = Iw = Iref = 100 nA. The input is
sunk from IIN by the host, the result is sourced from IOUT into a load between 0.2 V and
VDD − 0.5 V, and the reference is sourced into IREF. The exponent is chosen by ASEL[1:0]. With EN
low every branch is open and the macro draws leakage only. The input path still conducts, so a host
source on IIN stays within the rails.

2. Pins
=======

The macro has one supply and the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     -
   * - VSS
     - ground
     - 0 V
     -
   * - IIN
     - current input
     - 10 nA to 1 µA, sunk by the host
     - signal; the pin sits one pfet gate-source voltage under VDD
   * - IREF
     - current input
     - 100 nA, sourced by the host
     - reference; opened in power-down, so the host source needs compliance to VDD
   * - IOUT
     - current output
     - 10 nA to 1 µA into 0.2 V to VDD − 0.5 V
     - result
   * - EN
     - digital input
     - 1.8 V CMOS
     - 1 active, 0 power-down
   * - ASEL1, ASEL0
     - digital input
     - 1.8 V CMOS
     - 00: α = 1/4, 01: α = 1/2, 10 and 11: α = 1

3. Operating points
===================

The internal nodes below were read from the transfer bench and the pair bench at tt, 100 nA input
and α = 1/2.

.. list-table::
   :header-rows: 1

   * - Node
     - Value
     - Set by
   * - SA, SB
     - 1.05 V at 100 nA, 0.14 V wide over 10 nA to 1 µA
     - VG of 0.27 V and the pair's source-gate voltage
   * - OTA tail nodes
     - 0.28 V (0.26 V at ss_cold)
     - input and degeneration gate-source voltages
   * - VC
     - 1.12 to 1.47 V over the input range
     - Mc and Mout gate-source voltage
   * - VCP
     - VDD − 0.54 V
     - pfet_01v8_lvt diode at 50 nA

4. Characteristics
==================

All figures are from the schematic netlists in ngspice, from the sign-off run
``signoff run signoff/seslog.toml`` and, where the row holds one corner only, from
``signoff sim signoff/seslog.toml BENCH --corner CORNER`` at the other corners. None is from an
extracted layout. The Verilog-A model (model/) agrees with these transistors within +0.04, +0.10
and −0.06 dB at tt, ss_cold and ff_hot, at seven inputs for each α.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - conformance at α = 1/2 (dB)
     - −0.21 to +0.77
     - −0.26 to +0.76
     - −0.30 to +0.75
     - ±1
   * - exponent error, each α (%)
     - −1.95 to −1.66
     - −2.07 to −1.85
     - −2.20 to −2.09
     - ±5
   * - function error, each α, 10 nA to 1 µA (dB)
     - −0.36 to +0.77
     - −0.49 to +0.76
     - −0.46 to +0.75
     - ±1
   * - bandwidth at 30 nA, each α (kHz)
     - 26.3 to 32.6
     - 27.6 to 32.8
     - 24.6 to 31.8
     - ≥ 20 at ss_cold
   * - phase margin, Iout = 10 nA and 1 µA (degrees)
     - 52 and 89
     - 54 and 91
     - 53 and 89
     - ≥ 45
   * - wake-up to 1 dB at 100 nA (µs)
     - 64
     - 63
     - 58
     - ≤ 200
   * - power-down supply current (nA)
     - 0.36
     - 0.20
     - 1.28
     - ≤ 50
   * - IIN pin voltage with 1 µA in power-down (V)
     - 0.72
     - 0.49
     - 0.98
     -
   * - supply power at 100 nA, α = 1/2 (µW)
     - 2.25
     -
     -
     - ≤ 5.4 at tt

The output error at Iin = Ix under mismatch (30 samples at tt, α = 1/2) has a 3σ spread of
−1.52 to +1.26 dB about the mean, against ±2 dB. The stretch row, conformance within ±0.5 dB at
tt, is missed with +0.77 dB, mostly the tanh residual of the transconductors.

5. Area
=======

No cell is drawn yet, so no area is reported. The log pair alone is 2 × 500 µm² of gate.
