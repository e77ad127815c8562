==================================================
Seslog architecture: output stage and start-up
==================================================

The first landing met every row on the schematic at the three sign-off corners, but its VC window
closed at the kit's sf and fs cards, its output devices ran at their saturation edge at 1 uA, and
every wake-up threw a burst of 6 to 32 dB. This document holds the changed parts of the plan. The
signal path (log pair, four OTA slices in each cell, α as a count ratio of slices) is unchanged.
Figures marked "scratch" come from ``signoff sim`` runs on edited copies of the schematic netlists,
which are not in the tree.

1. Output stage
===============

1.1 Level shift
---------------

Mc and Mout are pfet_01v8 devices whose gates are driven from VC through an nfet_01v8_lvt source
follower Mf, biased by four 50 nA units of the bias tree. Mf sits in an isolated p-well tied to its
source (deep n-well), so its Vgs carries no body effect. Then

    VDD − VC = Vsg(Mc, Iout) − Vgs(Mf, 200 nA)

The top of the window (VDD − VC ≥ 0.2 V at Iout = 10 nA) is set by Vsg(Mc) − Vgs(Mf), and the bottom
(VC − V(sc) ≥ 0.2 V at 1 uA, where sc is the log OTA's self-cascode node XMK1A source and the floor is
taken as V(sc) plus 0.1 V, the cascode's saturation voltage in weak inversion) by
VDD − Vsg(Mc, 1 uA) + Vgs(Mf) − V(sc). The first landing drove Mc and Mout directly from VC with
pfet_01v8_lvt devices. Their Vsg moves by 0.42 V between sf at 0 C and fs at 70 C at 10 nA, while
V(sc) stands on the log pair's pfet_01v8 and on VG, so it moves the other way. No size of a directly
driven device closes the window: the two bars need 0.56 V of spread at sf_cold, which allows 0.44 V.

pfet_01v8 moves by 0.23 V over the same cards, and the follower's Vgs stays within 0.03 V of
itself at sf and fs. The device table gives the candidate sizes.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Reason
   * - XMC, XMOUT
     - pfet_01v8
     - W = 50, L = 1, nf = 5
     - W/L = 50 keeps 1 uA in weak inversion, so the current span costs 0.22 V of VC
   * - XMF
     - nfet_01v8_lvt, body at source
     - W = 20, L = 1, nf = 2
     - Vgs of 0.36 V at 200 nA centres VC between the top and bottom bars at sf and fs
   * - XMFT1..4
     - nfet_01v8, bias units
     - W = 2, L = 20, each with a switch on ON
     - 200 to 400 nA for Mf, whose source pole must sit far above the loop crossover
   * - XMPS
     - pfet_01v8
     - W = 1, L = 0.5, gate ON
     - pulls the follower source (VS) to VDD in power-down, so Mc and Mout are off
   * - XCC
     - cap_mim_m3_1
     - 4.4 pF (47 × 47 um)
     - VC no longer carries the gate capacitance of Mc and Mout, so Cc takes its place

1.2 Headroom
------------

The cascode bias VCP comes from a longer diode (XMCP, L = 10), which gives Mc and Mout a VSD of at
least VDsat + 0.1 V at 1 uA and lets IOUT reach VDD − 0.5 V. The following table gives the scratch
margins of the follower stage at the five corners, at α = 1, with the lower VG that 2.1 gave up. The
design keeps VG and takes the same drop of the floor from the OTA side.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD − VC at 10 nA (V)
     - VC − V(sc) at 1 uA (V)
     - Mc VSD − VDsat at 1 uA (V)
     - OTA tail, lowest (V)
   * - tt
     - 0.352
     - 0.525
     - 0.237
     - 0.266
   * - ss_cold
     - 0.378
     - 0.360
     - 0.215
     - 0.210
   * - ff_hot
     - 0.308
     - 0.703
     - 0.260
     - 0.331
   * - sf, 0 C, 1.62 V
     - 0.459
     - 0.208
     - 0.205
     - 0.300
   * - fs, 70 C, 1.98 V
     - 0.226
     - 0.858
     - 0.276
     - 0.241

The thinnest margins are the bottom at sf and the top at fs, 8 and 26 mV beyond their bars. The
loads at IOUT = 0.2 V and VDD − 0.5 V move Iout by at most 0.04 dB against the diode load.

1.3 Loop
--------

The follower adds a pole at gm(Mf)/C(VS), about 6 uS into 2 to 3 pF of Mc and Mout gate, near
400 kHz. With Cc at 2 pF the crossover rose to 34 kHz and the phase margin at Iout = 10 nA fell to
23 to 32 degrees (scratch). With Cc at 5 pF it came back to 20 to 22 kHz and 47 to 57 degrees, and
the 30 nA bandwidth at ss_cold to 22.8 kHz (scratch). Both targets (50 degrees at every corner and
25 kHz at ss_cold) cannot be met with that pole, because a larger Cc lowers the bandwidth and a
smaller one lowers the margin. The follower therefore runs at up to 400 nA, or Mc and Mout take less
gate area, so that its pole moves past 1 MHz and Cc can shrink.

2. Bias
=======

2.1 Log gate bias and the OTA floor
-----------------------------------

The OTA floor V(sc) ≈ VG + Vsg(MA) − Vgs(MK) must drop by about 0.05 to 0.1 V at the cold corners.
A lower VG was tried first (a difference of two nfet_01v8_lvt gate-source voltages, about 0.17 V).
It lowers SA and SB, so the log pair sees more source-to-well voltage and its source slope k rises,
and conformance at 10 nA grew to +1.05 dB at ss_cold. Its follower could also only sink its bias,
so a rising supply step lifted VG by 0.12 V for 4 us. VG therefore stays the nfet_01v8_lvt diode of
the first landing, and the floor is lowered from the OTA side instead: the self-cascode MK and the
input MI both get a higher Vgs at the same width ratio, which lowers sc and the tail node together
and leaves SA, SB and k alone. The degeneration diodes MD widen to W = 100 (L = 5), which gives the
tail node 40 mV more room for this. The design settled on MK at W = 6, L = 2 and MI at W = 2.5,
L = 10. The smaller MI also takes gate capacitance off FB, whose pole set the loop's margin at
Iout = 10 nA (doc/notes/slice_input_area.rst). A narrower MK also cuts the n+ drain junctions on VC, which are
the only part of VC's capacitance that returns to VSS.

2.2 Cascode switch
------------------

VCPO, the input mirror's output cascode gate, is passed from VCP by a transmission gate (the nfet
XMSN and a pfet_01v8 XMSQ, gate ONB), so that it no longer creeps back on subthreshold current near
VDD. Scratch runs at ff_hot show VCPO within 0.01 mV of VCP 10 us after EN, against 137 mV before.

3. Start-up
===========

In power-down VC is at VDD, FB (the antilog SB, the source of a 1000 um pfet) falls to about 0.55 V,
and every bias line is off. At wake-up IW lifts the antilog SA by 0.5 V while FB gets nothing from an
Mc that is off. The antilog OTA saturates and slews VC down at its tail current. Mc's current grows
by e every n·UT of slew, and FB only catches up when Mc carries about 1 uA, so Iout peaks far above
its final value. A peak within 3 dB would need the slew to stay under about 0.35·n·UT per FB time
constant, which at 10 nA is a few mV/us against the 100 mV/us of the loop.

The macro therefore holds IOUT open until the loop has settled, and releases it at a fixed delay
after EN:

- a pfet_01v8 switch XMMU (W = 1, L = 0.5) in series in the IOUT leg, gate RUNB, and a steering
  switch XMMD (pfet_01v8, W = 1, L = 0.5, gate RUN) from the output cascode's drain to VSS, so that
  Mout's current keeps flowing while the output is held and no charge is left on that node to dump
  into IOUT at the release;
- a release timer, its own leaf seslog_start: a 12.5 nA sink of the bias tree (four unit devices in
  series) discharges a 1.1 pF MIM capacitor TMR that power-down holds at VDD, an inverter with L = 4
  (to keep its crossbar current low on the slow ramp) detects the crossing, and a latch that only ONB
  and the supply detector clear holds RUN and RUNB, so that a supply step near the threshold can
  never mute the output again;
- slow edges on the latch's outputs (L = 15 drivers into 1 pF each, RUNB falling about 0.5 us ahead
  of RUN), which spread the switches' gate charge;
- an nfet_01v8_lvt clamp from VDD into TMR with its gate on the bias line NG, which stops the ramp
  near 0.2 V, under the detector's threshold. The timer's sink then never falls into triode (its
  collapse coupled into NG and moved every tail by 1 mV, a 7 % bump at 10 nA about 60 us after the
  release), and the released state is the only DC solution with EN high. A pfet that lifted TMR back
  to VDD after the release cured the bump but gave the latch a second, intermediate DC solution, in
  which the power bench read 8.8 uW

The delay scales with C·(VDD − Vm)/I, where Vm is the inverter's threshold. Over the corners and
crossings the block bench gives 0.85 to 1.17 times its value at tt. Inside the macro the bias takes
about 15 us to come up, and the supply detector below lets the timer start only once its own mirror
has followed the bias. The output is within 1 dB of its final value 128 to 134 us after EN at the
three sign-off corners (12.5 to 13.5 us later than without the detector, wakeup bench with the log
cell extracted), behind a loop that settles in 63 to 99 us (VC within 5 mV of its final value). The
wakeup bench prints the output's peak over its final value (overshoot_db, limit +3 dB) at each α and
at 10 nA, 100 nA and 1 uA, and the internal settle time of VC (loop_settle_us).

A supply ramp with EN already high needs a clear of its own. TMR starts at VSS and MPR is off once
ON follows the rising EN, so without one the timer read as expired and the latch set as soon as the
logic had supply, and the loop's start-up burst reached IOUT. A supply detector, the leaf
seslog_por, therefore holds the latch cleared and TMR at VDD until VDD exceeds NG plus the
source-gate voltage of a pfet_01v8 XMTH (W = 4, L = 0.5) carrying a 12.5 nA sink of four bias units.
XMTH takes its current from a local pfet mirror of a second 12.5 nA sink, so nothing in the detector
conducts until the bias is up, and a 50 fF MIM capacitor keeps its node X at VSS until then. While X
is low the detector drives POR, a third input of the clearing NOR in series with its pull-up, and
PORB, the gate of the precharge pfet XMPP. It releases at 1.33 V at tt, 1.44 V at ss_cold and 1.17 V
at ff_hot (block bench por on the schematic), under the lowest supply of each corner, and the timer
then runs its full delay from VDD. On a 1 ms ramp the output is therefore released at 1.49 V at tt,
1.61 V at ss_cold and 1.31 V at ff_hot, where the signal path is already within 1.6 dB of its final
value and moves only towards it (powerup bench, schematic leaves with the log cell extracted). In
power-down ONB pulls X to VSS and NG is off, so the detector draws 10 to 19 pA, and running it draws
26 nA (block bench por). The powerup bench ramps VDD and the bench reference from 0 in 10 us and in
1 ms with EN and ASEL tied to the supply, and prints the output's peak over its final value (row
powerup_overshoot, limit +3 dB) and the time from the end of the ramp to 1 dB of the law (row
powerup_settle, limit 200 us).

A scratch variant with the mute on the output cascode's gate failed. The lvt cascode passed up to
85 nA with its gate at its source at ff_hot, and the timer released at 72 to 94 us, before the loop
had settled. Both faults are mended above by the series switch and the longer delay.

3.1 α change
------------

A change of ASEL while the macro runs turns OTA slices of the log cell on or off. A slice that
turns on has its mirror node MR at about 1.58 V and sinks current from VC until that node comes
down, which takes about 40 us, and the tail switches in the bias tree kick NG by about 12 mV within
a nanosecond of the pin edge. Without a mend the output left the band between its old and new
values by up to 13.8 dB (asel bench, tt). The log cell stays as drawn, so the mend holds IOUT at its
last value instead: Mout's gate is held while Mc, and with it the loop, settles to the new α.

Mout's gate TG is fed from TF through an always-on pair and a switch, both in the output stage. The
pair (XMHR, pfet_01v8_lvt with its gate at VSS, and XMHRN, nfet_01v8_lvt with its gate at VDD) is
0.2 to 1.1 MOhm over the corners for TF from 0.6 to 1.5 V, so TG lags TF by 0.1 to 0.4 us. This
keeps the NG kick, which reaches TF within 2 ns, off TG until the switch has opened, and it keeps
the pole of the output path above 400 kHz. The switch is a minimum pair (XMHP and XMHN, gates HOLD
and HOLDB), whose two channel charges partly cancel at the opening.

The leaf seslog_hold drives HOLD. An edge on either ASEL pin, taken at the pins and not at U1 and
U2, which move at every edge of EN, charges the timer node CH within 10 ns through one of four
series pfet pairs, each pair enabled for 0.1 to 0.3 us by a delayed copy of its pin. Both bits
changing at the same instant give one hold. CH (1.1 pF) then falls at 12.5 nA, four units of the
bias tree's NG in series, and an lvt clamp stops it near 0.2 V, as in the release timer. HOLD rises
within a few nanoseconds of CH and falls at 12.5 nA into about 0.1 pF once CH has crossed the
detector, so the switch closes over several microseconds, and HOLDB rises only once HOLD is low. A
fast closing shared the held charge with TF and kicked the loop, and it drove Mout's gate fast
enough to reach IOUT through its drain capacitance. The hold lasts about 110 us at tt.

The pull-up of CH is enabled, and CH and HOLD are held low, by RUNB, so the hold is idle, and the
output stage tracking, in power-down, through the wake-up mute and after power-up. An ASEL change
while EN is low therefore starts no hold, and one during the wake-up mute is not held either; the
loop then settles behind the mute, and a change 100 us after EN leaves only the slow tail of
released slices after the release (scratch, tt).

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Reason
   * - XMHR, XMHRN (seslog_outstage)
     - pfet_01v8_lvt, nfet_01v8_lvt
     - W = 0.42, L = 8 and 16
     - TG lags TF by 0.1 to 0.4 us at every corner and TF
   * - XMHP, XMHN (seslog_outstage)
     - pfet_01v8, nfet_01v8
     - W = 0.42, L = 0.15
     - least channel charge on the held gate
   * - XCH, XMS1..4
     - cap_mim_m3_1, nfet_01v8 on NG
     - 23 × 23 um, W/L = 1/10
     - 110 to 140 us of hold; units smaller than the bias tree's keep NG's wake-up time
   * - XMR*, XMF*, XMEN
     - pfet_01v8
     - W = 4, L = 0.25
     - CH past the detector within 10 ns; L = 0.25 for pA leakage at ff_hot
   * - XMHS1..4, XMHC, XCHR
     - nfet_01v8 on NG, nfet_01v8_lvt clamp, cap_mim_m3_1
     - W/L = 1/10, W/L = 1/1, 4 × 4 um
     - closing ramp of several us without a kick on NG

The asel bench (benches/asel.sp, schematic leaves with the extracted log cell, ``signoff sim`` at
each corner after the units took W/L = 1/10) gives an excursion of at most 0.49 dB at tt, 0.36 dB at
ss_cold and 0.69 dB at ff_hot over the six changes at 10 nA, 100 nA and 1 uA, against up to 13.8 dB
without the hold, and settle times of at most 128 us at tt, 137 us at ss_cold and 115 us at ff_hot.
Units of W/L = 0.5/5 held for 157 us at ss_cold, longer than the function bench's 150 us steps, and
failed the function row there (doc/notes/asel_hold.rst).

4. Supply steps
===============

A 180 mV step in 1 us at tt moved Iout by −3.7 and +3.1 dB. VG, then a 100 nA diode under the gates
of four 1000 um pfets in wells at VDD, dipped 119 mV. In a scratch variant with four times the VG
current the dip halved and the Iout deviation fell only to −3.0/+2.7 dB. The rest comes from VC,
which followed VDD by 163 of 180 mV, because Cc (2 pF to VDD) shares VC with about 0.2 pF of OTA drain
junctions to VSS. The first follower stage made the step worse (−5.7/+9.4 dB with the lower VG, −7.7/+6.1 dB with the
old one, scratch). The narrower MK of 2.1 cuts VC's capacitance to VSS, and VG keeps its diode at four times its
current, which halves its dip (124 to 63 mV).

The trace on the drawn cell (doc/notes/supply_step.rst) puts most of the step in the log pairs'
wells at VDD. They move all four pair sources by body effect, and their gate-to-well capacitance
drags VG down. Both OTAs take this as a common-mode step, their slow load mirrors let both cells
source current into VC for a few microseconds, and VC lags the supply by about 40 mV. VG now runs
at 1 uA, which cuts its dip from 46 to 10 mV. The supply bench steps by 180 mV inside each corner's
range and moves Iout by −5.42 dB at tt, +4.93 dB at ss_cold and −5.86 dB at ff_hot. The aim of
±2 dB needs the pair devices in a well tied to a node that ignores supply steps, which is a change of
the drawn log cell, and stands open. The datasheet reports the step and the supply rejection at 1,
10 and 100 kHz.

5. Conformance
==============

Each OTA slice has an output conductance of about 1.2 nS at 25 nA a side (a slice bench at tt),
mostly from its pfet_01v8_lvt loads, and it delivers no current at balance only when its output sits
at its own mirror node MR. Both OTAs share VC, so every volt of VC away from MR moves the output by
about 1.8 dB, and the swing of VC over the input range tilts the exponent by 1.5 to 2 %. The follower
stage of 1.1 put VC 0.14 V above the old stage at ss_cold and moved conformance there by +0.27 dB.
Two measures follow:

- each load is two pfet_01v8_lvt devices of L = 20 in series with one gate, which cut the slice's
  output conductance to 0.73 nS in the slice bench;
- the follower is sized so that VC at Iout = Iw sits as near MR as the VC window allows at tt, ss_cold
  and ff_hot.

The tanh residual of 0.5 dB at the ends of the range at α = 1/2 stays, so the stretch row (±0.5 dB at
tt) is still out of reach. Each attempt at it is recorded in doc/notes.

6. Budgets
==========

The table gives the changed budgets against their rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Row
   * - supply power at tt, 100 nA, α = 1/2
     - 2.25 uW as landed, plus up to 400 nA for Mf and 900 nA more for VG, at most 4.7 uW
     - at most 5.4 uW
   * - power-down current at ff_hot
     - 1.3 nA as landed, timer and mute add only junctions
     - at most 50 nA
   * - wake-up at 100 nA
     - the release delay, 110 us at tt, 80 to 150 us over the corners and crossings
     - at most 200 us
   * - phase margin at Iout = 10 nA and 1 uA
     - 50 degrees
     - at least 45 degrees
   * - bandwidth at 30 nA, ss_cold
     - 25 kHz
     - at least 20 kHz
   * - conformance, α = 1/2
     - within 0.7 dB at every corner and crossing (0.3 dB margin)
     - ±1 dB

7. Verification added
=====================

The transfer bench prints the two VC margins (vc_top_margin_v at 10 nA, vc_floor_margin_v at 1 uA,
α = 1). A load bench runs the transfer curve into IOUT held at 0.2 V and at VDD − 0.5 V at every
corner, held to the function row's ±1 dB. The wakeup bench checks that each record starts from the
power-down level and ends within 1 dB of Iw·(Iin/Ix)^α, and prints overshoot_db, held by a row of the
project's own. Every transient runs with gear. The crossings of doc/crossings.rst gain sf at 0 C and
1.62 V and fs at 70 C and 1.98 V.
