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
     - not run yet; open item crossings in signoff/pending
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
