Supply step and the wells of the log pairs
==========================================

A 180 mV supply step in 1 us moves Iout at 100 nA, α = 1/2, by about −7 and +6.5 dB, and the loop
brings it back within 0.1 dB in about 28 us. The trace below follows it to its nodes. Unless stated,
the figures come from scratch transient runs at tt on copies of the sign-off deck (log cell extracted,
other leaves from their schematics) with one part of the circuit changed, kept under build/ and not
in the tree.

Trace
-----

Every pfet_01v8 of the two log pairs sits in a well at VDD. A step of the well moves all four pair
sources (SAL, IX, IW, FB) by body effect, about 0.17 V per volt (−30.6 mV for −180 mV), and the gate
to well capacitance of the four 1000 um devices drags VG down with the step (46 mV at tt). All four
sources therefore dip together by 50 to 55 mV, with SAL 20 mV further, because the input mirror's
gate is held by the 1 pF source capacitance and its output current collapses until the input
current has moved that node.

The OTAs see this as a common-mode step. Each slice's tail and degeneration nodes follow the inputs,
and the charge they take comes out of both branches. On the A side it reaches VC at once, on the B
side it passes the load mirror, whose diode node (eight L = 20 gates) takes microseconds. For those
microseconds both cells source current into VC, up to 38 nA from the log cell and 68 nA from the
antilog cell at tt. Cc integrates it, VC lags the supply by 38 to 41 mV, TF follows VC, and the Vsg of
Mc and Mout falls by as much.

.. list-table::
   :header-rows: 1

   * - Scratch run at tt
     - Step (down, up)
   * - as drawn
     - −6.8, +6.3 dB
   * - log pairs' wells on a quiet 1.8 V, rest stepped
     - −2.3, +2.1 dB
   * - pairs' wells and the input mirror on a quiet 1.8 V
     - −1.3, +1.3 dB
   * - VG held by an ideal source
     - −4.9, +4.7 dB
   * - VG driven by an ideal source as VG0 − 0.25·(VDD − 1.8 V)
     - −2.2, +1.9 dB
   * - Cc doubled to 8.8 pF
     - −3.7, +3.5 dB

The last four rows use ideal elements or a loop too slow for the bandwidth row, and only show where
the step comes from. A small-signal split of the supply rejection at 100 kHz (each block on its own
supply source) gives the same picture: 407 %/V from the pairs' wells, 196 %/V from the bias and output
stage, 81 %/V from the input mirror and −109 %/V from the OTA loads, out of 583 %/V in all (this
split ran without the sign-off's ngspice compatibility setting, which moves Iout by about 1 dB but
not the shares).

Attempts
--------

Step figures are step_db of benches/supply.sp, or its two excursions, with the step scaled to each
corner (down from 1.8 V at tt, up from 1.62 V at ss_cold, down from 1.98 V at ff_hot).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - Outcome
   * - 1. 10 pF MIM from VG to VSS
     - −6.2 dB
     - not run
     - not run
     - VG dip 53 to 24 mV, but the body-effect part of the common-mode step stays; not kept
   * - 2. VG set by a pfet_01v8 replica of the pair in a loop (an nfet sinks from VG at the
       replica's shifted source)
     - −7.7 dB
     - not run
     - not run
     - tracks at DC, but the loop through the VG node's several pF is far slower than the edge and
       VG dipped 89 mV; not kept
   * - 3. VG diode and its source at 1 uA (ten units)
     - −5.4 dB
     - +4.9 dB
     - −5.9 dB
     - VG dip 46 to 10 mV; no loop or transfer figure moves; kept
   * - 4. as 3, with 0.5 pF MIM from each tail unit's drain to VDD and Cc at 5 pF
     - +2.5 dB
     - +2.2 dB
     - +2.7 dB
     - the tail capacitors draw the common-mode charge out of both branches while the supply moves;
       they cost 2.3 degrees of margin at 10 nA, which Cc at 5 pF buys back, and the 30 nA bandwidth
       at ss_cold falls to 20.2 kHz; not kept

Attempt 3 is in the design (benches/supply.sp, signoff sim at the three corners): step_db −5.42 dB at
tt, +4.93 dB at ss_cold and −5.86 dB at ff_hot, against −6.82, +5.73 and −7.32 dB before. Attempt 4
(scratch, excursions −2.07/+1.17 and −1.77/+2.52 dB at tt) is the best figure found; its remaining
excursions are the common-mode settling after the edge, which a capacitor to VDD does not follow, and
the input mirror. With its loss of bandwidth it trades one target for the other, so it is left to
a decision on the targets.

The ±2 dB aim is missed after these attempts. The mend belongs in the log cell: the pair devices in
a well of their own, tied to a node that does not follow a supply step, take away the largest share
(the second row of the trace table).
