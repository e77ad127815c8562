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
about 128 to 136 µs later at the sign-off corners, so that the output never carries the loop's
start-up. A supply detector restarts that delay after a supply ramp from below its threshold
(section 6.7). A dip of VDD below the operating range that stays above the threshold is not muted,
and one below it only once the detector has seen it, so IOUT can carry the loop's recovery after
such a dip. The output is held at its last value through every change of ASEL until the loop has
settled.

2. Pins
=======

The macro has one supply and the pins below. The pin voltages are those of section 6.1.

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
     - signal. The pin sits at 0.49 to 1.27 V over the sign-off corners, so the host sink needs
       compliance down to 0.49 V.
   * - IREF
     - current input
     - 100 nA, sourced by the host
     - reference. The pin sits at 0.53 to 0.61 V and is opened in power-down, so the host source
       needs compliance to VDD.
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

3. Operating conditions
=======================

3.1 Sign-off corners
--------------------

Every row is held at the three corners of the locked limits, given below. Resistors and
capacitors follow the kit's high and low cards where a corner names them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 °C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 °C
     - low

3.2 Crossings
-------------

The specification's ranges also allow corners that the sign-off does not hold. The shortest
benches are run outside CI (``make crossings``, scripts/crossings.py) at six crossings: ff at 70 °C
and 1.62 V, ss at 0 °C and 1.98 V, ss with low and ff with high resistors and capacitors, and the
skew cards sf at 0 °C and 1.62 V and fs at 70 °C and 1.98 V. doc/crossings.rst describes them and
doc/crossings_table.rst holds their figures. That table was written on the circuit before the
supply detector and the α hold were added, and its wake-up figures are low for the present
circuit. The closest is ss at 0 °C and 1.98 V, where conformance reaches +1.01 dB against ±1 dB,
and that case stands open in signoff/pending.

3.3 Input, reference and load
-----------------------------

Every figure below is taken in the bench harness of benches/fixture.spice, whose parts are given
in the table. They stand for the host and are not part of the macro.

.. list-table::
   :header-rows: 1

   * - Part
     - Bench model
     - Range covered
   * - input source
     - ideal current sink with 10 GΩ and 1 pF to ground
     - 10 nA to 1 µA
   * - reference
     - 1:1 pfet_01v8 mirror (W = 4, L = 8) of an ideal 100 nA on its own supply
     - 100 nA
   * - load
     - nfet_01v8 diode (W = 2, L = 4) with 0.2 pF, or IOUT held at 0.2 V and VDD − 0.5 V in
       benches/load.sp
     - 0.2 V to VDD − 0.5 V
   * - control pins
     - ideal levels through 1 kΩ
     - 0 and VDD

3.4 Operating points
--------------------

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
     - nfet_01v8_lvt diode at 1 µA
   * - OTA tail nodes, lowest
     - 0.237 V (0.222 V at ss_cold, 0.242 V at ff_hot)
     - input and degeneration gate-source voltages
   * - VC at α = 1, 10 nA to 1 µA
     - 1.45 to 1.23 V (ss_cold 1.24 to 1.02 V, ff_hot 1.67 to 1.44 V)
     - Vsg of Mc less Vgs of the level-shift follower
   * - VCP
     - VDD − 0.68 V
     - pfet_01v8_lvt diode, L = 10, at 50 nA

4. Circuit
==========

4.1 Block diagram
-----------------

A source-driven pfet_01v8 pair in weak inversion turns the input into UT·ln(Iin/Ix), and a
transconductor of one, two or four 50 nA slices turns that into a current on the summing node VC.
An identical cell of four slices inside a feedback loop turns it back into an exponential, so UT
and the transconductor's slope cancel and α is a count ratio of slices.

::

    IIN ◄─ seslog_inmirror ── Iin ──► SA ┐
                      IX (bias) ───────► SB ├─ xlog: seslog_logcell ──── OUT ──┐
         slices on by α (bias) ◄─ T1..T4 ───┘                                  │
                                                                               ├── VC ──► seslog_outstage ── Mout ─ mute ──► IOUT
                      IW (bias) ───────► SA ┐                                  │    (Cc, follower)   │          ▲
                  FB (Mc current) ─────► SB ├─ xantilog: seslog_logcell ─ OUT ─┘                     │ Mc       │ RUN, RUNB
              four slices on (bias) ◄─ T1..T4 ──┘                                                    │          │
                              ▲                                                                      │   seslog_start
                              └──────────────────────────────── FB ◄────────────────────────────────┘   (release timer)

    IREF ──► seslog_bias ──► VG (both cells), VCP (cascodes), IX, IW, eight 50 nA tail units, TF, TT
    EN, ASEL[1:0] ──► seslog_ctrl ──► ON, ONB, U1, U2 ──► switches in bias, inmirror, outstage and start

4.2 Leaves
----------

The top level (spice/seslog.spice) is written by hand and holds the leaves below. The log cell is
drawn in Magic, and the others are schematic netlists from xschem or, for the decoder, from
synthesis.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Instances
     - Function
     - View simulated
   * - seslog_inmirror
     - 1
     - cascoded pfet mirror from IIN into the log cell's input
     - schematic
   * - seslog_logcell
     - 2 (xlog, xantilog)
     - source-driven pfet_01v8 log pair with four OTA slices onto VC
     - extracted layout (capacitance)
   * - seslog_outstage
     - 1
     - Mc and Mout (pfet_01v8) driven from VC by an nfet_01v8_lvt follower, cascodes, Cc of
       4.4 pF (MIM), output mute switch, hold switch on the gate of Mout
     - schematic
   * - seslog_bias
     - 1
     - VG, VCP, IX, IW, eight 50 nA tail units, follower and timer currents, all from IREF
     - schematic
   * - seslog_start
     - 1
     - release timer that connects IOUT after the loop has settled
     - schematic
   * - seslog_por
     - 1
     - supply detector that clears the release latch and the timer until VDD is up
     - schematic
   * - seslog_hold
     - 1
     - edge detector on ASEL[1:0] and timer that hold the gate of Mout through a change of α
     - schematic
   * - seslog_ctrl
     - 1
     - decoder of EN and ASEL[1:0] into ON, ONB, U1, U2, synthesised to sky130_fd_sc_hd cells
     - transistor netlist of the cells

4.3 Area
--------

The log cell is drawn (layout/seslog_logcell.tcl) and occupies 17,516 µm² (105.3 × 166.3 µm) with
2.84 pF of extracted wiring capacitance, from ``signoff run signoff/seslog_logcell.toml`` on
2026-12-24, which found no DRC violation (antenna and density rules not run) and matched all 42
devices and 10 ports in LVS. The
macro holds two of them. The other leaves are not drawn, so the macro's own area is not reported.

5. Characteristics
==================

5.1 Sign-off rows
-----------------

The table gives every row of the locked limits (signoff/seslog.limits.toml) and of the project's
own (signoff/seslog.toml and signoff/seslog_logcell.toml) with its worst figure and corner. Every
macro row runs the schematic netlists of the leaves with the log cell extracted from its layout
(capacitance only). The model row compares the Verilog-A model with those transistors, and the
logic and flow rows run the decoder's RTL and its routed netlist. The table is written by
``make datasheet-rows`` from the reports of the runs it names.

.. include:: rows_table.rst

The three planted faults of signoff/seslog.toml (antilog tails on the log cell's enables, one
finger of Mout left off, a slip in the ASEL decode) were caught by the exponent, conformance and
logic_bench rows in the same run, and the layout fault of the drawn cell by LVS.

5.2 Figures at each corner
--------------------------

The table gives the figures at each sign-off corner from the run that section 5.1 names,
``signoff run signoff/seslog.toml`` of 2026-12-24 (14:13 UTC), on the schematic netlists with the
log cell extracted. The reports of that run were kept only as the worst figure of each row and its
corner, so a cell holds the worst figure at its corner and a dash marks a figure that is
withdrawn. The bandwidth at tt and ff_hot and the supply power at ss_cold and ff_hot were not run
on the present circuit, since their rows hold one corner each. The other withdrawn cells, and the
IIN pin voltage in power-down, were run at every corner by that run, but their figures there were
not kept.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - conformance at α = 1/2, largest (dB)
     - +0.76
     - +0.87
     - —
     - ±1
   * - exponent error, each α, largest (%)
     - —
     - −1.41
     - —
     - ±5
   * - function error, each α, 10 nA to 1 µA, largest (dB)
     - +0.72
     - +0.78
     - —
     - ±1
   * - error into IOUT at 0.2 V and VDD − 0.5 V, largest (dB)
     - —
     - +0.87
     - —
     - ±1
   * - bandwidth at 30 nA, lowest (kHz)
     - —
     - 22.7
     - —
     - ≥ 20 at ss_cold
   * - phase margin, Iout = 10 nA, 100 nA and 1 µA, lowest (degrees)
     - —
     - —
     - 47.0
     - ≥ 45
   * - VDD − VC at 10 nA, lowest (V)
     - —
     - —
     - 0.307
     - ≥ 0.2
   * - VC over the log OTA floor at 1 µA, lowest (V)
     - —
     - 0.230
     - —
     - ≥ 0.1
   * - wake-up to 1 dB at 100 nA, longest (µs)
     - —
     - 136.0
     - —
     - ≤ 200
   * - output peak after EN over final, 9 cases each, highest (dB)
     - —
     - —
     - +2.69
     - ≤ +3
   * - power-down supply current (nA)
     - —
     - —
     - 2.30
     - ≤ 50
   * - supply power at 100 nA, α = 1/2 (µW)
     - 4.36
     - —
     - —
     - ≤ 5.4 at tt
   * - model against transistors, 7 inputs, each α, largest (dB)
     - −0.04
     - —
     - —
     - ±0.5

The output error at Iin = Ix under mismatch (30 samples, α = 1/2, 3σ) is worst at tt with
−1.44 dB, against ±2 dB. The stretch row, conformance within ±0.5 dB at tt, is missed there with
a figure of +0.76 dB. The tanh residual of the transconductors gives about 0.5 dB of that at the
ends of the range, and doc/notes/conformance_attempts.rst records the attempts at the rest.

6. Integration
==============

6.1 Pin voltages
----------------

The pin voltages below were printed by benches/pins.sp (``signoff sim signoff/seslog.toml pins
--corner CORNER``, 2026-12-24, schematic netlists with the log cell extracted) over 10 nA to 1 µA
with the bench reference at 100 nA. IIN is highest at 10 nA and lowest at 1 µA. The bench prints
the same figures at every α to the last digit, since the input mirror does not see the exponent.

.. list-table::
   :header-rows: 1

   * - Pin voltage (V)
     - tt
     - ss_cold
     - ff_hot
   * - IIN, 1 µA to 10 nA
     - 0.724 to 0.987
     - 0.488 to 0.735
     - 0.987 to 1.268
   * - IIN below VDD, 10 nA to 1 µA
     - 0.813 to 1.076
     - 0.885 to 1.132
     - 0.712 to 0.993
   * - IREF at 100 nA
     - 0.578
     - 0.613
     - 0.533

A host sink on IIN therefore needs to hold its current down to 0.49 V, and a reference source on
IREF up to 0.62 V while the macro runs and up to VDD in power-down.

6.2 Output noise
----------------

The noise is an estimate from ngspice's .noise analysis (benches/noise.sp, ``signoff sim
signoff/seslog.toml noise --corner CORNER``, 2026-12-24, schematic netlists with the log cell
extracted). The output noise is the current noise of IOUT into the bench load, integrated over
100 Hz to 8 kHz. The input-referred noise divides each point of the output spectrum by the
small-signal gain dIout/dIin at that frequency, and the SNR is Iin over the input-referred rms
noise. Both are the macro's own: the bench's input source, reference mirror and load diode are
taken out of the per-device sums. The table gives the figures at tt.

.. list-table::
   :header-rows: 1

   * - α
     - Iin
     - dIout/dIin at 100 Hz
     - Output noise (pA rms)
     - Input-referred (pA rms)
     - SNR (dB)
     - Bench reference, input-referred (pA rms)
   * - 1/4
     - 10 nA
     - 1.20
     - 58.6
     - 50.3
     - 46.0
     - 11.3
   * - 1/4
     - 100 nA
     - 0.251
     - 91.0
     - 367
     - 48.7
     - 85.6
   * - 1/4
     - 1 µA
     - 0.0437
     - 159
     - 3760
     - 48.5
     - 906
   * - 1/2
     - 10 nA
     - 1.45
     - 40.1
     - 28.3
     - 51.0
     - 5.05
   * - 1/2
     - 100 nA
     - 0.501
     - 96.1
     - 195
     - 54.2
     - 38.6
   * - 1/2
     - 1 µA
     - 0.152
     - 293
     - 2015
     - 53.9
     - 418
   * - 1
     - 10 nA
     - 1.01
     - 18.9
     - 18.6
     - 54.6
     - 2.47
   * - 1
     - 100 nA
     - 0.996
     - 110
     - 112
     - 59.0
     - 19.7
   * - 1
     - 1 µA
     - 0.977
     - 1090
     - 1178
     - 58.6
     - 211

The SNR at the other corners is given below for the same cases.

.. list-table::
   :header-rows: 1

   * - α
     - SNR at 10 nA, 100 nA, 1 µA (dB), tt
     - ss_cold
     - ff_hot
   * - 1/4
     - 46.0, 48.7, 48.5
     - 46.2, 49.1, 49.0
     - 45.7, 48.2, 47.8
   * - 1/2
     - 51.0, 54.2, 53.9
     - 51.2, 54.6, 54.5
     - 50.6, 53.7, 53.2
   * - 1
     - 54.6, 59.0, 58.6
     - 54.9, 59.4, 59.1
     - 54.2, 58.4, 57.8

The 10 GΩ of the bench input source adds 0.11 pA rms at the input (0.12 pA at ff_hot), which is
4kT/R over the band and negligible against the macro. The bench reference mirror's noise reaches
the output through IX and IW and is given in its own column, since a host's reference brings its
own. As a check on the estimate, the output noise at 10 nA is 3.7 to 4.8 times sqrt(2q·Iout·B) at
tt, the shot noise of one device carrying Iout over the band B, which is the noise of some 14 to 23
such devices. The ratio grows to 7.4, 10 and 22 at 1 µA (α = 1/4, 1/2 and 1), because the noise of
the bias tree (the 50 nA
tail units, whose ratio sets α, and IX and IW) reaches the output as a relative error, in
proportion to Iout. At α = 1 and 1 µA the eight tail units are the largest terms of the per-device
sums at tt, and this relative noise holds the SNR near 54 dB at α = 1/2 above 100 nA. The
bench prints no noise figure when the output is more than 3 dB from the law or the gain is more
than a factor of two from α·Iout/Iin, so a dead output gives none.

6.3 Output load range
---------------------

benches/load.sp holds IOUT at 0.2 V and at VDD − 0.5 V (1.3 V at tt, 1.12 V at ss_cold, 1.48 V at
ff_hot) and sweeps the input over 10 nA to 1 µA at each α. The error from the law at both ends is
−0.13 to +0.76 dB at tt, +0.01 to +0.87 dB at ss_cold and −0.32 to +0.60 dB at ff_hot, against
the ±1 dB of the load_range row (section 5). These ranges are from the sign-off run of 2026-12-24
(04:02 UTC), on the circuit before VG was raised to 1 µA and the supply detector and the α hold
were added. The run of section 5.1 gives the row's worst as +0.87 dB at ss_cold.

6.4 Wake-up
-----------

After EN rises the bias comes up in about 15 µs, the supply detector follows it, and the antilog
loop settles behind the held output within about 63 to 102 µs. The release timer then connects
IOUT, and the output is within 1 dB of its final value at most 136.0 µs after EN at 100 nA
(ss_cold, sign-off run of section 5.1). The highest output after the release over its final value
is at most +2.69 dB (ff_hot), the highest of nine cases at each corner (three α at 10 nA, 100 nA
and 1 µA), in the wakeup_overshoot row. The release delay of the timer alone (benches/block/start.sp)
is 99 µs at tt and moves by 0.85 to 1.17 times over the corners and crossings.

6.5 Supply step and rejection
-----------------------------

A supply step of 180 mV in 1 µs and back, inside each corner's supply range (1.8 to 1.62 V at tt,
1.62 to 1.8 V at ss_cold, 1.98 to 1.8 V at ff_hot), at 100 nA and α = 1/2 (benches/supply.sp,
``signoff sim signoff/seslog.toml supply`` at each corner on 2026-12-24, log cell extracted) moves
Iout by −5.42 dB at tt, +4.93 dB at ss_cold and −5.86 dB at ff_hot, the larger deviation of either
edge. The rejection from .ac on the same bench is given below.

.. list-table::
   :header-rows: 1

   * - Iout change per volt of VDD (%/V)
     - 1 kHz
     - 10 kHz
     - 100 kHz
   * - tt
     - 4.7
     - 61
     - 474
   * - ss_cold
     - 4.8
     - 59
     - 438
   * - ff_hot
     - 4.8
     - 67
     - 516

A supply step moves all four log pair sources through their wells at VDD and drags VG with them.
Both OTAs take this as a common-mode step, and their slow load mirrors let both cells source
current into VC for a few microseconds. The aim of ±2 dB is not met and stands open in
signoff/pending (doc/notes/supply_step.rst).

6.6 Input steps
---------------

The output follows 10 dB input steps without ringing and settles within 1 dB in 5 to 24 µs. In
benches/step.sp the input steps every 200 µs from 10 nA up to 1 µA and back down to 10 nA, each edge
a 1 µs ramp and the first at 300 µs, with EN high from 5 µs (``signoff sim signoff/seslog.toml step
--corner CORNER`` at tt, ss_cold and ff_hot, 2026-12-24 03:45 to 03:57 UTC, schematic netlists with
the log cell extracted). For each step the bench prints the error of the output's mean over the last
20 µs against the law, the time from the start of the edge until the output stays within 1 dB of
that mean, and the largest excursion past that mean (above it after a rising step, below it after a
falling one). The table below gives the worst of the four steps in each direction over the three
corners, with the corner in parentheses, and the settling of the model's envelope record at tt
(doc/envelope_table.rst) for the same steps.

.. list-table::
   :header-rows: 1

   * - α
     - Steps
     - Settled error (dB)
     - Settling (µs)
     - Excursion (dB)
     - Model settling at tt (µs)
   * - 1/4
     - rising
     - −0.01 to +0.15
     - 11.0 (ss_cold)
     - +0.07 (tt)
     - 2.2
   * - 1/4
     - falling
     - −0.01 to +0.53
     - 12.8 (ss_cold)
     - −0.02 (ff_hot)
     - 6.0
   * - 1/2
     - rising
     - −0.17 to +0.26
     - 14.7 (ss_cold)
     - +0.11 (ff_hot)
     - 3.5
   * - 1/2
     - falling
     - −0.06 to +0.85
     - 18.4 (ss_cold)
     - −0.05 (ff_hot)
     - 11.2
   * - 1
     - rising
     - −0.31 to +0.32
     - 23.8 (ff_hot)
     - +0.66 (ff_hot)
     - 6.0
   * - 1
     - falling
     - −0.22 to +0.51
     - 22.5 (ff_hot)
     - −0.60 (ff_hot)
     - 11.2

The settled errors lie between −0.31 and +0.85 dB from the law, and after a rising and a falling
step to the same level they agree within 0.07 dB. Only at α = 1 does the output pass its settled
value by more than 0.11 dB, once, after the steps up to 31.6 nA (+0.35 to +0.66 dB), down to 31.6 nA
(−0.12 to −0.22 dB) and down to 10 nA (−0.35 to −0.60 dB). The waveforms show no spike at the edges,
since the output never moves against the step by more than 0.003 dB in the 5 µs after an edge. After
the 1 dB point a slow tail remains, at most 0.09 dB below the settled value 40 to 60 µs after the
steps up to 1 µA at α = 1, and 0.05 dB above it after the rising steps at α = 1/4. At α = 1 the
settling grows with the level on the rising steps, from 13.9 to 15.6 µs at 31.6 nA to 23.0 to 23.8
µs at 1 µA.

The model is faster at every step. It solves the loop as an implicit equation, so its settling
comes from the input pole, which is slowest at low currents. It comes closest after the steps down
to 10 nA (6.0 and 11.2 µs against 12.5 to 19.9 µs at tt) and is furthest ahead at α = 1 after the
steps up to 316 nA and 1 µA, which it settles in 1.2 and 0.7 µs against 18.0 and 23.2 µs on
transistors. The record counts its settling to 1 dB of the law rather than of the settled value,
with a 2 kHz ripple on the input, so the two sets of figures compare only roughly. A step's settling
and excursion are printed only when its settled value lies within 3 dB of the law and has moved by
the law's step within half of it, so a dead output gives the settled error alone (−74 to −94 dB at
α = 1 with EN held low, in a shortened scratch run).

6.7 Mode changes
----------------

Each mode change below but the supply dip was run at tt, ss_cold and ff_hot on the schematic
leaves with the log cell extracted, and its peak is held by a row of section 5.1. No bench runs
the supply dip and no row holds it, and it stands open in signoff/pending (supply_dip).

.. list-table::
   :header-rows: 1

   * - Change
     - Behaviour
     - Bench and row
   * - Supply ramp from 0 in 10 µs or 1 ms with EN high
     - IOUT stays open until VDD passes the supply detector (1.33 V at tt, 1.44 V at ss_cold,
       1.17 V at ff_hot, block bench por) and the release delay has run. On a 1 ms ramp the
       output is released at 1.49, 1.61 and 1.31 V and moves only towards its final value.
     - powerup, rows powerup_overshoot and powerup_settle
   * - EN low for any time while running
     - The release delay restarts. A 0.5, 5 and 50 µs low gives an output gap of 119, 128 and
       178 µs at tt (122, 130 and 180 µs at ss_cold, 116, 125 and 175 µs at ff_hot).
     - enable, row enable_overshoot
   * - ASEL changed while running
     - The gate of Mout is held at its last value for about 110 µs at tt (up to 137 µs at
       ss_cold) while the loop settles to the new α, then the output moves to the new value
       over several µs.
     - asel, rows asel_excursion and asel_settle
   * - ASEL changed while EN is low or during the wake-up delay
     - No hold. The loop settles behind the wake-up mute.
     - wakeup
   * - Supply dip below 1.62 V with EN high
     - Not muted while VDD stays above the detector's threshold, and muted below it only once the
       detector fires. IOUT then carries the loop's recovery after VDD returns.
     - none

The gap figures were taken on the circuit before VG was raised to 1 µA and the hold was added. Every fall of EN puts a spike of about 3.4 µA for 2 ns
(2.2 fC) into IOUT at tt, and each ASEL pin edge one of about 0.7 dB for under 1.5 ns. The first is
open in signoff/pending and the second is inside the asel_excursion figure.

With no input (IIN open) the output sits at 32.9 nA at α = 1/4, 9.30 nA at α = 1/2 and 0.17 nA at
α = 1 at tt (enable bench, mean over 1.8 to 2 ms after EN). The input leakage and the 10 GΩ shunt of
the bench source set the input there, far below the 10 nA of the range.

7. Plots
========

The plots are written by ``make plots`` (scripts/plots.py), which runs the sign-off benches named
in each caption with ``signoff sim`` into build/plots/.

.. figure:: transfer_corners.png
   :width: 100%

   Transfer at each α and corner with the ideal law (thin lines), and the error from the law
   below. ``signoff sim signoff/seslog.toml transfer`` at tt, ss_cold and ff_hot (``make plots``,
   2026-12-24), schematic netlists with the log cell extracted.

.. figure:: wakeup.png
   :width: 100%

   IOUT and VC after EN rises at 10 µs, α = 1/2, Iin = 100 nA, with the release of the output
   marked. ``signoff sim signoff/seslog.toml wakeup --corner tt`` (``make plots``, 2026-12-24),
   schematic netlists with the log cell extracted.

.. figure:: ac_30n.png
   :width: 100%

   Small-signal gain dIout/dIin at 30 nA at each α and corner, with the −3 dB bandwidth in the
   legend. ``signoff sim signoff/seslog.toml ac`` at tt, ss_cold and ff_hot (``make plots``,
   2026-12-24), schematic netlists with the log cell extracted. The bench writes the magnitude
   only, so no phase is shown.

.. figure:: layout_logcell.png
   :width: 60%

   The drawn log cell, from build/layout/seslog_logcell.gds by ``make layout-png``.

doc/transfer_tt.png, written by ``make transfer``, holds the transfer at tt alone.

8. Model
========

The Verilog-A model (model/seslog_model.va) is fitted from block benches at each corner and held
to the transistors by the model_agreement row of section 5. doc/model.rst describes it.
