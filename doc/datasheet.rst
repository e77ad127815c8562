================
Seslog datasheet
================

1. Function
===========

Seslog computes Iout = Iw·(Iin/Ix)^α in current mode, with Ix = Iw = Iref = 100 nA. The input is
sunk from IIN by the host, the result is sourced from IOUT into a load between 0.2 V and
VDD − 0.5 V, and the reference is sourced into IREF. The exponent is chosen by ASEL[1:0]. With EN
low every branch is open and the macro draws leakage only. The input path still conducts, so a host
source on IIN stays within the rails. After EN rises, IOUT stays open until a release timer fires
115 to 121 µs later at the sign-off corners, so that the output never carries the loop's start-up.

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

The internal nodes below were read from the transfer bench at tt with the log cell extracted, with
100 nA input unless a range is given.

.. list-table::
   :header-rows: 1

   * - Node
     - Value
     - Set by
   * - SA, SB
     - 1.05 V at 100 nA, 0.14 V wide over 10 nA to 1 µA
     - VG and the pair's source-gate voltage
   * - VG
     - 0.27 V
     - nfet_01v8_lvt diode at 400 nA
   * - OTA tail nodes, lowest
     - 0.237 V (0.222 V at ss_cold, 0.242 V at ff_hot)
     - input and degeneration gate-source voltages
   * - VC at α = 1, 10 nA to 1 µA
     - 1.45 to 1.23 V (ss_cold 1.24 to 1.02 V, ff_hot 1.67 to 1.44 V)
     - Vsg of Mc less Vgs of the level-shift follower
   * - VCP
     - VDD − 0.68 V
     - pfet_01v8_lvt diode, L = 10, at 50 nA

4. Characteristics
==================

The table gives every row of the locked limits and of the project's own at each sign-off corner.
The figures are from ``signoff run signoff/seslog.toml`` on the schematic netlists with the log cell
extracted from its layout (capacitance only). Where a row holds one corner only, the other corners
come from ``signoff sim signoff/seslog.toml BENCH --corner CORNER`` on the same netlists. The
Verilog-A model row compares the model with these transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - conformance at α = 1/2 (dB)
     - +0.01 to +0.76
     - +0.11 to +0.87
     - −0.18 to +0.60
     - ±1
   * - exponent error, each α (%)
     - −1.32 to −0.98
     - −1.41 to −1.13
     - −1.26 to −0.94
     - ±5
   * - function error, each α, 10 nA to 1 µA (dB)
     - −0.13 to +0.72
     - +0.01 to +0.82
     - −0.31 to +0.56
     - ±1
   * - error into IOUT at 0.2 V and VDD − 0.5 V (dB)
     - −0.13 to +0.76
     - +0.01 to +0.87
     - −0.32 to +0.60
     - ±1
   * - bandwidth at 30 nA, each α (kHz)
     - 24.0 to 28.6
     - 22.6 to 26.5
     - 24.9 to 30.0
     - ≥ 20 at ss_cold
   * - phase margin, Iout = 10 nA and 1 µA (degrees)
     - 50.4 and 82.3
     - 54.1 and 84.2
     - 47.1 and 80.0
     - ≥ 45
   * - VDD − VC at 10 nA, lowest (V)
     - 0.351
     - 0.377
     - 0.307
     - ≥ 0.2
   * - VC over the log OTA floor at 1 µA, lowest (V)
     - 0.456
     - 0.230
     - 0.721
     - ≥ 0.1
   * - wake-up to 1 dB at 100 nA (µs)
     - 118.9
     - 120.9
     - 115.9
     - ≤ 200
   * - output peak after EN over final, 27 cases (dB)
     - +1.45
     - +0.35
     - +2.41
     - ≤ +3
   * - power-down supply current (nA)
     - 1.14
     - 0.89
     - 2.13
     - ≤ 50
   * - IIN pin voltage with 1 µA in power-down (V)
     - 0.72
     - 0.49
     - 0.98
     -
   * - supply power at 100 nA, α = 1/2 (µW)
     - 3.19
     - 2.85
     - 3.53
     - ≤ 5.4 at tt
   * - model against transistors, 7 inputs, each α (dB)
     - −0.04 to +0.01
     - −0.04 to +0.01
     - −0.04 to +0.02
     - ±0.5

The output error at Iin = Ix under mismatch (30 samples at tt, α = 1/2) has a 3σ spread of
−1.24 to +1.35 dB about the mean, against ±2 dB. The stretch row, conformance within ±0.5 dB at
tt, is missed with +0.76 dB. The tanh residual of the transconductors gives about 0.5 dB of that at
the ends of the range, and doc/notes/conformance_attempts.rst records the attempts at the rest.

5. Wake-up and supply
=====================

After EN rises the bias comes up in about 15 µs and the antilog loop settles behind the held
output within 58 to 93 µs. The release timer then connects IOUT, and the record stays within 0.3 %
of its final value after the release. The release delay of the timer alone (benches/block/start.sp)
is 99 µs at tt and moves by 0.85 to 1.17 times over the corners and crossings.

A supply step from 1.8 to 1.62 V and back in 1 µs at tt, 100 nA and α = 1/2 (benches/supply.sp,
log cell extracted) moves Iout by −6.8 and +6.3 dB for about 10 µs, while the DC shift is −0.05 dB.
The rejection from .ac on the same bench is given below.

.. list-table::
   :header-rows: 1

   * - Frequency
     - 1 kHz
     - 10 kHz
     - 100 kHz
   * - Iout change per volt of VDD (%/V)
     - 4.8
     - 61
     - 559

The step is larger than the first landing's −3.8/+3.1 dB. A supply step disturbs all four pair
sources through their wells, and they recover at rates set by their currents, so the loop sees a
differential error. The VG dip that the step causes is halved (124 to 63 mV) by the fourfold VG
current, and the rest stands open in signoff/pending.

6. Area
=======

The log cell is drawn (layout/seslog_logcell.tcl) and occupies 17,516 µm² (105.3 × 166.3 µm), from
``signoff run signoff/seslog_logcell.toml``. The macro holds two of them. The other leaves are not
drawn, so the macro's own area is not reported. doc/layout_logcell.png shows the drawn cell.
