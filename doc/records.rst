=====================
Seslog long records
=====================

Two records are too long for CI and are built by make targets of mk/records.mk. Each writes a
committed table in doc/ that names its generator, its runs and their date, and marks every failed
run or missed figure as such.

1. Wide transfer
================

``make wide`` runs the transfer curve from 1 nA to 10 µA (benches/wide.sp, the deck of
benches/transfer.sp with the sweep widened to ten points a decade) on the macro as the sign-off runs
it, with the log cell extracted from its layout. It runs at the three sign-off corners and at the
six crossings of scripts/crossings.py, through a scratch copy of signoff/seslog.toml under
build/records/wide/, three simulations at a time, and writes doc/wide_table.rst.

The law holds within 1 dB from 10.2 nA to 4.1 µA for every α at every corner and crossing. α = 1/2
has the narrowest range at both ends. Below the range the error rises as the input falls, to +3.3 to
+4.2 dB at 1 nA for α = 1/2, and above it the error falls, to about −2 dB at 10 µA. For α = 1/4 and
α = 1 the range reaches down to 1.7 to 6.1 nA and up to 8.6 µA or beyond the sweep. The low end
passes 10 nA only at ss, 0 C and 1.98 V for α = 1/2, the crossing held open in signoff/pending.

The rows that differ only in the R and C corners are equal, because the macro has no kit resistor
and no capacitor enters a DC curve.

2. Envelope
===========

``make envelope`` runs a one-second stepped envelope with a 2 kHz ripple on the Verilog-A model
fitted at tt and writes doc/envelope_table.rst. doc/model.rst section 6 describes it and its result.
