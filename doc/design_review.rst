=====================
Seslog design review
=====================

The plan was reviewed before any circuit existed, by hand calculation on the kit's model cards. The
table below holds each fault that the review showed with a failing case, what was done about it and
the test or run that now covers it. Figures in the last column come from the sign-off run of the
schematic (``signoff run signoff/seslog.toml``) unless a bench is named.

1. Findings
===========

The findings are listed in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With EN low at ff_hot the 100 nA reference kept flowing, and the power-down figure met its
       limit only because IREF was left out of the count.
     - high
     - A standard-threshold switch (MSR) opens IREF in power-down. The benches feed IREF from a pfet
       mirror with real compliance, and both power rows add the current delivered into IREF.
     - rows power and powerdown (1.28 nA worst, ff_hot)
   * - R2
     - Phase margin of the antilog loop at Iout = 10 nA came to 26 to 45 degrees once the input
       gates, the mirror doublet and the Mc cascode node were counted.
     - high
     - The crossover is set near 18 kHz by a 2 pF MIM capacitor at VC. The margin met the row without
       a lead zero, so no series resistor is used (a zero near the crossover would need megaohms of
       poly).
     - row loop_stability at every corner (52 degrees worst, tt, Iout = 10 nA)
   * - R3
     - VCP rose to VDD in power-down, the input cascode turned off and the Norton source drove IIN far
       below VSS.
     - medium
     - VCP is pulled to VSS in power-down and its diode is opened, so the input diode path conducts.
     - powerdown bench prints the IIN pin voltage with 1 uA applied (0.49 to 0.98 V); the wakeup
       transient starts from that state
   * - R4
     - A wake-up figure taken from meas crossings of the +1 dB band edge finds nothing when the
       overshoot stays small, and the failed measure voids the run.
     - medium
     - settle_us is the last sample outside +-1 dB of the final value, computed by seslog.post from
       the written waveform.
     - row wakeup (64 us worst); tests/test_measure.py and tests/test_post.py on waveforms with
       known answers
   * - R5
     - The crossings to be run outside CI named ff at 0 C, where SA and SB are not lowest.
     - medium
     - The crossings are ff 70 C 1.62 V, ss 0 C 1.98 V, ss with low passives and ff with high
       passives.
     - ``make crossings``, recorded in doc/crossings_table.rst with sf and fs added
   * - R6
     - A pfet_01v8 OTA load left no headroom at ss_cold and 1.62 V, so the OTA had no gain.
     - high
     - The OTA loads are pfet_01v8_lvt.
     - rows conformance and exponent at ss_cold; the transfer bench prints tail_node_min_v
       (0.26 V worst)
   * - R7
     - With pfet_01v8 for Mc and Mout, VC fell below the OTA output floor at alpha 1 and 1 uA and
       Iout clipped at ss_cold.
     - high
     - Mc, Mout and their cascodes are pfet_01v8_lvt, W/L = 20/20, which keeps VC above the floor at
       ss_cold and off the load's saturation edge at ff_hot (see doc/notes).
     - rows function and exponent at ss_cold (alpha 1 at 1 uA: -0.49 dB)
   * - R8
     - At W/L = 70 the log pair's source slope k ran from 1.3 to 1.8, for over 1 dB at 10 nA.
     - high
     - The pair is W/L = 2000 (W = 1000 um, L = 0.5 um), 0.5 nA per square at 1 uA. The pair bench
       measures k at each corner.
     - pair bench (k = 1.03 to 1.34 at tt over 10 nA to 1 uA) and row conformance
   * - R9
     - The two OTAs ran at different currents per side, which moved the exponent by 4 to 7 % at
       alpha 1/4.
     - medium
     - Each OTA is four identical slices with their own 50 nA tails; the log OTA enables one, two or
       four.
     - row exponent at each alpha, every corner (-2.2 % worst)
   * - R10
     - The planned 0.8 mV OTA offset needs devices too large for the loop; at sizes the loop allows
       3 sigma came to 1.76 dB.
     - medium
     - Mismatch budget redone with the kit's constants; slices average, loads run in moderate
       inversion.
     - row balance_mismatch, 30 samples (3 sigma 1.52 dB)
   * - R11
     - The conformance budget used too large an OTA slope factor m and left out the slope tilt and
       the 10 GOhm shunt; the worst case came to 1.07 to 1.21 dB.
     - high
     - Budget rebuilt with the measured m (2.7 to 2.9), the slices, cascoded mirrors and the shunt.
     - row conformance, every corner (0.77 dB worst); stretch row conformance_tight is printed as
       missed
   * - R12
     - The 30 nA bandwidth left out the log OTA's mirror doublet and fell to about 24 kHz at ff_hot
       and alpha 1/4.
     - medium
     - The doublet is counted, the slices keep it the same at every alpha, and Cc was cut to 2 pF.
     - row bandwidth at ss_cold (27.6 kHz); the ac bench at tt and ff_hot for the datasheet
       (26.3 and 24.6 kHz)

2. Review of the first landing
==============================

The first landing met every row on the schematic. Its netlists, benches and waveforms were then read
at the three corners, and further runs were made outside CI at the kit's sf and fs cards, at both
ends of the stated IOUT load range, through wake-up and through a supply step. The table holds each
finding with its failing case on the first landing, the repair, and the run that now covers it.
Figures in the last column are from ``signoff run signoff/seslog.toml`` with the log cell extracted
(doc/datasheet.rst gives every corner), or from the bench named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The VC window closed at the skew cards. sf, 0 C, 1.62 V, alpha 1, 1 uA: −1.50 dB with 10 mV
       across the log OTA's self-cascode. fs, 70 C, 1.98 V, alpha 1, 10 nA: +1.25 dB with VC 0.141 V
       under VDD.
     - high
     - Mc and Mout are pfet_01v8 driven through an nfet_01v8_lvt source follower, and the OTA floor
       is lowered by narrower self-cascode and input devices (doc/architecture.rst, 1 and 2.1).
     - rows vc_top_margin (0.307 V worst, ff_hot) and vc_floor_margin (0.230 V worst, ss_cold);
       doc/crossings_table.rst for sf and fs
   * - A2
     - Mc and Mout ran at VSD ≈ VDsat at 1 uA, and IOUT at VDD − 0.5 V cost −0.43 dB at ff_hot.
       No bench tried either end of the load range.
     - medium
     - The output cascode bias comes from a longer diode (XMCP, L = 10), which gives Mc and Mout
       VSD − VDsat of 0.2 V or more at 1 uA.
     - row load_range (benches/load.sp, IOUT held at 0.2 V and VDD − 0.5 V): −0.32 to +0.87 dB
   * - A3
     - Every wake-up peaked 6 to 32 dB over the final value (+22.8 dB at tt, alpha 1/2, 100 nA).
     - high
     - IOUT is held open by a series switch, with Mout's current steered to VSS, until a release
       timer (seslog_start) fires 115 to 121 us after EN.
     - row wakeup_overshoot (+2.41 dB worst, ff_hot); row wakeup (121 us worst)
   * - A4
     - A 180 mV supply step in 1 us moved Iout by −3.8 and +3.1 dB at tt, with VG dipping 119 mV.
     - medium
     - VG runs at four times its current, which halves the dip. The Iout deviation is set mostly
       by the loop's response to the disturbance of all four pair sources and is not mended.
     - benches/supply.sp at tt (datasheet); open item supply_step in signoff/pending
   * - A5
     - The OTA loads, inputs and diodes were single-finger devices, which cannot be drawn
       common-centroid.
     - medium
     - Every matched pair of the log cell has two or more fingers a side.
     - LVS of the drawn cell (signoff/seslog_logcell.toml)
   * - A6
     - VCPO crept back 13 mV low for 400 us after wake-up at ff_hot through an nfet pass device.
     - low
     - VCPO is passed by a transmission gate.
     - rows wakeup and function; VCPO within 0.004 mV of VCP 10 us after EN at ff_hot (wake-up
       deck with node traces, run once outside CI)
   * - A7
     - Conformance was +0.77 dB at tt and +0.91 dB at ss, 0 C, 1.98 V, with the exponent −1.7 to
       −2.2 %.
     - medium
     - Stacked OTA loads halve the slices' output conductance. Nine sets of self-cascode and input
       sizes were tried (doc/notes/conformance_attempts.rst). The exponent is now −0.9 to −1.4 %,
       and the conformance worst case is +0.87 dB at ss_cold, which misses the 0.7 dB aim.
     - row conformance; stretch row conformance_tight (+0.76 dB at tt, missed); open item
       conformance_margin
   * - B1
     - With EN held low the wakeup post printed settle_us = 0, and a unit test asserted it.
     - high
     - The post checks that each record starts from the power-down level and ends within 1 dB of
       Iw·(Iin/Ix)^alpha.
     - tests/test_measure.py and tests/test_post.py (dead output, output held in power-down,
       output stuck 2.3 dB high, record not starting from power-down)
   * - B2
     - The transients ran with the trapezoidal rule, which rang ±3.5 nA on 100 nA.
     - low
     - ``method=gear`` in the configuration's [spice] options, for every run.
     - every transient row
   * - B3
     - benches/loop.sp copied the six instances of the top level.
     - medium
     - The top level is a core with both sides of VC as ports and a wrapper that joins them. The
       loop bench instantiates the core, and the harness is written once in benches/fixture.spice.
     - row loop_stability (47.1 degrees worst, ff_hot, Iout = 10 nA)
   * - B4
     - ``make transfer`` and ``make check`` failed without scipy installed.
     - high
     - The build makes its own virtual environment under build/ with pinned packages.
     - .ci/run in a fresh clone with an empty HOME and a bare Python

3. Review of the revised plan
=============================

The revised plan (doc/architecture.rst) was reviewed before the design by a reviewer who had only
the specification, the plan and the scratch figures. The table holds the faults it showed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A lower VG raised the log pair's source slope, and conformance reached +1.05 dB at ss_cold.
     - high
     - VG keeps its diode, and the floor is lowered from the OTA side.
     - row conformance (+0.87 dB worst, ss_cold)
   * - P2
     - The follower stage with the lower VG made the supply step −5.7/+9.4 dB at tt.
     - medium
     - VG keeps its diode at four times its current.
     - benches/supply.sp (−6.6/+6.1 dB at tt, not mended)
   * - P3
     - The plan called the follower's 350 kOhm a lower VG impedance than the old diode's.
     - low
     - Text corrected; the follower VG was dropped.
     - none needed
   * - P4
     - The VG follower's size was written as W/L = 320, which closes the VC floor at sf, 0 C.
     - medium
     - Dropped with the follower VG.
     - none needed
   * - P5
     - With Cc at 5 pF the margin at Iout = 10 nA and the 30 nA bandwidth could not both reach their
       targets.
     - medium
     - Smaller slice inputs take capacitance off FB, and Cc is 4.4 pF. The bandwidth target of
       25 kHz is still missed.
     - rows loop_stability (47.1 degrees) and bandwidth (22.6 kHz at ss_cold)
   * - P6
     - An inverter threshold set the release delay, spreading it 93 to 176 us over the crossings.
     - low
     - The delay was measured at 0.85 to 1.17 times its tt value on the block bench, and aimed at
       115 us at tt.
     - benches/block/start.sp; row wakeup
   * - P7
     - No hysteresis on the slow TMR ramp, so a supply step could mute the output again.
     - low
     - A latch that only ONB clears holds RUN and RUNB.
     - benches/block/start.sp (second EN edge)
   * - P8
     - The scratch configurations ran transients with the trapezoidal rule.
     - low
     - Every scratch configuration carries the gear option.
     - doc/notes/scratch_gear.rst

4. Findings of the integration work
===================================

The datasheet, the model on the drawn cell, the long records and the integration views brought the
findings below. None of them changes the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - The stock flow buffered the decoder's ports with clkdlybuf4s15_1, a delay cell that the
       project's synthesis excludes (seven port buffers).
     - low
     - One list, scripts/ctrl/dont_use.txt, is read by synthesis and by the flow's
       DONT_USE_CELLS.
     - bench flow (rows flow_slack and flow_violations)
   * - I2
     - The platform's MIN_BUF_CELL_AND_PORTS put a buf_4 on ON in the flow's own synthesis.
     - low
     - Overridden to buf_2 in scripts/flow/config.mk.
     - bench flow
   * - I3
     - ON was driven by a buf_2 and ONB by an inv_1, so the complementary switches they drive were
       pulled by unequal stages.
     - low
     - Both end in a buf_2 (ONB behind an inverter), and synthesis fails if either does not. The
       skew at tt is 145 ps rising and −94 ps falling against 57 and 74 ps before, from ON's larger
       load, and is small against the 15 µs that the bias takes to come up.
     - synthesis assertion in scripts/ctrl/synth.tcl; bench logic; row wakeup (118.96 µs at tt,
       118.91 µs before)
   * - I4
     - xschem wrote an empty ``.subckt seslog`` for a placed macro symbol, so a netlist that also
       reads spice/seslog.spice held two definitions.
     - medium
     - The symbol carries ``default_schematic=ignore``.
     - tests/test_views.py (netlist of a placed symbol)
   * - I5
     - The LEF's supplies had no use, because ``port use`` acts on the selected label and none was
       selected.
     - low
     - Each supply label is found and selected first, and the make rule fails on Magic's message.
     - lef check of signoff/seslog_logcell.toml
   * - I6
     - An ngspice ``if`` whose condition cannot be evaluated runs its else branch, so a bench could
       print figures after a failed check.
     - medium
     - The noise and pin benches set a flag only when every test passes, and print under it.
     - benches/noise.sp and benches/pins.sp with EN held low print no figure
   * - I7
     - ``let iin`` replaced the node's vector, so ``v(iin)`` read the input current as the pin
       voltage.
     - medium
     - Pin voltages are read before the vector is made.
     - benches/pins.sp, benches/wide.sp
   * - I8
     - The exponent row's fit range (30 to 300 nA) hides a local exponent of 0.20 at 10 nA for
       α = 1/4, a small-signal gain of 1.20 against the law's 1.41.
     - low
     - None. The transfer stays within 1 dB of the law down to 4.1 nA at that α and tt, and the
       datasheet gives the gain.
     - benches/noise.sp; doc/wide_table.rst
   * - I9
     - The first ripple figure of the envelope record carried the step's DC error with the ripple.
     - low
     - The 2 kHz component is fitted and compared as a depth.
     - tests/test_records.py; doc/envelope_table.rst

5. Review of the drawn log cell: mode changes and the supply step
=================================================================

Runs outside the sign-off on the landed netlists, with the log cell extracted, found the mode
changes and the supply step below. The table gives each finding with its failing case, the fix and
the run that covers it. Figures after the fix are from ``signoff sim`` at the three corners on the
schematic leaves with the extracted log cell.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - VDD ramped from 0 to 1.8 V in 10 us with EN and ASEL tied high, 100 nA, α = 1: Iout peaked
       at 26 uA (+48 dB) 30 us in, +44 to +48 dB at every corner; a 1 ms ramp gave +12 to +31 dB.
       TMR started at VSS and the latch set as soon as the logic had supply.
     - high
     - Supply detector seslog_por (release at 1.33, 1.44 and 1.17 V at tt, ss_cold and ff_hot)
       clears the latch and precharges TMR. Peak after the fix at most +2.46 dB, settle at most
       129.7 us.
     - bench powerup, rows powerup_overshoot and powerup_settle; block bench por
   * - M2
     - ASEL from α = 1/4 to 1 at 10 nA gave +21.9 dB (tt) and +22.6 dB (ff_hot); at 100 nA,
       where the law does not change, +14.3 to +15.5 dB; 1 to 1/4 at 100 nA dipped −7.3 to
       −8.7 dB.
     - high
     - The gate of Mout is held through every ASEL pin edge by the leaf seslog_hold and a
       switch in the output stage (doc/architecture.rst section 3.1). Excursion at most
       0.69 dB, settle at most 137 us.
     - bench asel, rows asel_excursion and asel_settle
   * - M3
     - The hold's timer units of W/L = 0.5/5 held for 157 us at ss_cold, longer than the function
       bench's 150 us steps, and the function row read +30.1 dB there.
     - high
     - Units of W/L = 1/10. Function at ss_cold +0.78 dB.
     - row function at ss_cold; bench asel
   * - M4
     - Every fall of EN puts a spike of about 3.4 uA for 2 ns (2.2 fC) into IOUT at tt (1.05 uA
       at ss_cold). VCP is pulled to VSS within nanoseconds and turns the output cascode hard on.
       The spike is older than this work.
     - low
     - Not mended. Open in signoff/pending (enable_fall_spike).
     - scratch transient of the EN fall at tt
   * - M5
     - Each ASEL pin edge puts a spike of about 0.7 dB for under 1.5 ns into IOUT through the
       bias tree, while the held gate stays still.
     - low
     - Not mended. The excursion figure includes it.
     - row asel_excursion
   * - M6
     - No row held the output after an EN low pulse while running.
     - medium
     - benches/enable.sp runs EN low pulses of 0.5, 5 and 50 us at 100 nA, α = 1/2 and prints
       the peak after the release over the level before (+0.55 dB at tt).
     - row enable_overshoot
   * - S1
     - A 180 mV step of VDD in 1 us moved Iout by −7.2/+6.5 dB at tt, −6.4/+5.9 dB at ss_cold
       and −7.6/+7.0 dB at ff_hot.
     - medium
     - Traced to the log pairs' wells at VDD (doc/notes/supply_step.rst). VG at 1 uA cuts its dip
       from 46 to 10 mV. The step is −5.42, +4.93 and −5.86 dB at the three corners, against the
       aim of ±2 dB, after three recorded attempts. Open in signoff/pending (supply_step).
     - bench supply at every corner
   * - S2
     - Phase margin 47.1 degrees at ff_hot and 10 nA, and 30 nA bandwidth 22.6 kHz at ss_cold,
       against the plan's 50 degrees and 25 kHz.
     - low
     - Three recorded attempts (doc/notes/loop_targets.rst) met neither without breaking the
       exponent or conformance rows. FB's capacitance, which sets both, is in the drawn log
       cell. Open in signoff/pending (loop_targets).
     - bench loop at 10 nA, 100 nA and 1 uA; bench ac
   * - D1
     - The documents claimed a mute after every supply ramp, and gave corner and crossing figures
       from the circuit before the supply detector and the α hold.
     - medium
     - Claim narrowed; stale figures withdrawn or marked.
     - none; supply_dip open
