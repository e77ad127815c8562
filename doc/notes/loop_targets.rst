Loop margin and bandwidth targets
=================================

The targets are a phase margin of 50 degrees at every corner and a 30 nA bandwidth of 25 kHz at
ss_cold. The design stands at 47.1 degrees (ff_hot, Iout = 10 nA) and 22.7 kHz (α = 1/4). The margin at
10 nA is set by FB, the antilog SB, whose capacitance is mostly the log cell's own (the pair's gates
and the B-side OTA inputs) and whose conductance is MB's at Iout. A 3 degree gain at 10 nA and a 10 %
gain in crossover pull against each other through Cc, and the α = 1/4 bandwidth also leans on the
input mirror's pole. Figures are loop and ac benches on copies of the sign-off decks (scratch, log cell
extracted) unless they name the sign-off run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Margin at 10 nA, ff_hot
     - Bandwidth, ss_cold
     - Outcome
   * - 1. follower Mf at 400 nA
     - 47.9 degrees
     - 22.5 kHz
     - its pole is not what costs the margin
   * - 2. 300 kOhm in series with Cc (lead zero)
     - 54.7 degrees
     - 19.3 kHz
     - less peaking lowers the bandwidth, and VC loses its hold on the supply, so the supply step
       grows to −10.2/+12.9 dB at tt
   * - 3. Mc at three times Mout with IW at 300 nA, Cc 3.8 pF (FB at 3 Iout)
     - 57.4 degrees
     - 25.8 kHz
     - both targets met in signoff sim, but the antilog cell's inputs then sit 30 mV above the log
       cell's, and the exponent row reads −10.4 % at ss_cold; with IX, the input mirror (1:3) and the
       log cell scaled as well, the exponent returns to −1.6 % but conformance at 10 nA, ss_cold,
       reaches +1.07 dB (+0.99 dB at a ratio of two), against +0.87 dB now; reverted
   * - mirror input devices at a quarter of their area
     - 47.1 degrees
     - 23.4 kHz
     - helps the bandwidth only; not kept, for the balance row

Both targets are missed after these attempts, and the rows loop_margin_target and bandwidth_target
were not added. The locked rows stay as they were: 47.1 degrees and 22.7 kHz in the sign-off sim
after the VG change of doc/notes/supply_step.rst. Moving FB's pole needs the log cell: fewer or
smaller B-side inputs on SB, or a pair of less gate area.
