Ripple on the envelope record
=============================

The first envelope table compared the output's peak-to-peak over the last 10 ms of each step with
the law's. At 10 nA and α = 1 it read +0.10 dB, more ripple than the law, while the local exponent
of the DC curve there is below 1. The ratio of the two swings carries the step's DC error as well
(+0.31 dB at that point), so it mixed the mean with the ripple.

The ripple column now compares depths. The 2 kHz component of the output and of the law is fitted
by least squares over the window and divided by each one's own mean. At 10 nA and α = 1 it reads
−0.22 dB, and at every step and α it agrees within 0.15 dB with the local slope of the transistor
macro's DC curve at tt.
