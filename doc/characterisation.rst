=============================
Seslog block characterisation
=============================

The log pair and one OTA slice were characterised before the rest of the macro was sized. Both
benches are in benches/block/ and run at one corner with
``signoff sim signoff/seslog.toml pair --corner CORNER`` (and ``slice``). The pair figures are from
the pair bench's own devices. The slice figures are from the drawn log cell's extracted netlist, with
the slice as it now stands (stacked loads, MK W = 6 L = 2, MI W = 2.5 L = 10, MD W = 100 L = 5).

1. Log pair source slope
========================

The pair bench drives the source of a pfet_01v8 with its well at VDD and its gate at 0.3 V and
prints the source slope k = dVS/(UT d ln I). The log cell uses W/L = 2000.

.. list-table::
   :header-rows: 1

   * - W/L (W, L in um)
     - Corner
     - k at 10 nA
     - k at 100 nA
     - k at 1 uA
   * - 70 (35, 0.5)
     - tt
     - 1.20
     - 1.53
     - 1.78
   * - 500 (250, 0.5)
     - tt
     - 1.07
     - 1.22
     - 1.56
   * - 1000 (500, 0.5)
     - tt
     - 1.05
     - 1.16
     - 1.45
   * - 2000 (1000, 0.5)
     - tt
     - 1.03
     - 1.11
     - 1.34
   * - 2000 (1000, 0.5)
     - ss_cold
     - 1.05
     - 1.17
     - 1.47
   * - 2000 (1000, 0.5)
     - ff_hot
     - 1.01
     - 1.06
     - 1.20

The slope rises with current density as the kit card predicts, so the pair runs at the lowest
density its source capacitance allows. Because k enters both cells, its mean cancels and only its
change between the log and antilog operating points shows in the transfer curve.

2. OTA slice
============

The slice bench enables one slice of the log cell with a 50 nA tail, holds its output at 1.2 V and
sweeps the differential input about 1.05 V. The tanh slope m is Itail/(2 gm UT), the linear range is
the input at which the incremental transconductance has fallen to half, and the offset is the input
for zero output current.

.. list-table::
   :header-rows: 1

   * - Corner
     - m
     - Linear range (mV)
     - Offset (mV)
   * - tt
     - 2.98
     - 139
     - 0.29
   * - ss_cold
     - 3.08
     - 130
     - -0.44
   * - ff_hot
     - 2.88
     - 154
     - 1.64

The offset is systematic. It comes from the different drain voltages of the load mirror's two sides
with the output held at 1.2 V, and it is common to both OTAs of the macro at alpha 1.
