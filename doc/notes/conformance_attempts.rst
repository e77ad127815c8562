Conformance attempts on the follower stage
==========================================

The attempts below aim at the conformance margin (within 0.7 dB at every corner, α = 1/2) and at
the stretch row (0.5 dB at tt). Every set runs the follower stage of the plan (XMF W = 20 L = 1
nf = 2 at 200 nA from four bias units, XMC and XMOUT pfet_01v8 W = 50 L = 1 nf = 5, Cc 5 pF,
XMCP L = 10) and the stacked loads (two pfet_01v8_lvt W = 10 L = 20 nf = 2 in series), with
XMD# at W = 100 L = 5 nf = 10. Only the self-cascode MK and the input MI change between sets.
The figures are the worst point of the α = 1/2 curve from the transfer bench on scratch netlists
(build/h1d/sets/NAME, runs in build/h1d/runs/NAME_transfer_CORNER).

The worst point is at 10 nA in every set. The curve rises from about +0.1 dB in the middle of the
range to +0.75 to +0.87 dB at 10 nA, and ends near 0 dB at 1 uA. The even part of that shape is
the tanh residual of the two-slice log OTA. The odd part comes from the slices' output conductance
against the swing of VC, which sits 0.15 to 0.25 V above the mirror node MR at 10 nA.

The following table gives each attempt.

.. list-table::
   :header-rows: 1

   * - Set
     - MK (W, L, nf)
     - MI (W, L, nf)
     - tt (dB)
     - ss_cold (dB)
     - Outcome
   * - a1n
     - 20, 0.5, 2
     - 10, 10, 2
     - +0.81
     - +0.99
     - dropped, VC floor margin 0.073 V at sf, 0 C
   * - a2
     - 10, 1, 2
     - 5, 20, 2
     - +0.75
     - +0.87
     - dropped, floor margin 0.095 V at sf, 0 C
   * - a3
     - 5, 1, 2
     - 5, 20, 2
     - +0.77
     - +0.94
     - dropped, the short MK raises the output conductance
   * - a4
     - 20, 4, 2
     - 5, 20, 2
     - +0.75
     - +0.83
     - dropped, floor margin 0.091 V at sf, 0 C
   * - a5
     - 12, 4, 2
     - 5, 20, 2
     - +0.75
     - +0.85
     - dropped, phase margin 35 to 44 degrees at 10 nA
   * - c1
     - 3, 1, 2
     - 2.5, 10, 2
     - +0.79
     - +1.02
     - dropped, over the row at ss_cold
   * - d1
     - 12, 4, 2
     - 2.5, 10, 2
     - not run
     - +0.84
     - dropped, phase margin 47 degrees at ff_hot
   * - d2
     - 6, 2, 2
     - 2.5, 10, 2
     - +0.76
     - +0.87
     - kept

The MK length and width move the figure by less than 0.15 dB, because the tanh residual and the
output conductance of the stacked loads stay. No set reached the stretch row. The set d2 reaches
+1.01 dB at ss, 0 C and 1.98 V, over the row, where VC sits highest above MR. The
levers that are left are a lower VC at 10 nA, which the top margin at fs, 70 C and 1.98 V
(0.226 V) does not allow, and a wider linear range of the slices, which costs tail headroom.
