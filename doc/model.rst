============================
Seslog behavioural model
============================

1. Design
=========

seslog_model.va is a Verilog-A model of the macro with the macro's pins (VDD VSS IIN IREF IOUT EN
ASEL1 ASEL0). It is compiled with OpenVAF to build/model/seslog_model.osdi and is continuous-time
only. The antilog loop is solved by the simulator. An internal node holds x = ln(Iout/Iw), and an
implicit contribution sets x so that the two OTA currents cancel on VC::

    N·r·Is·tanh((UT·(f(Iin') − f(Ix)) − Vos)/(2m·UT)) + (4 − N)·Ioff
        = 4·Is·tanh((UT·(f(Ic) − f(Iw)) + Vos)/(2m·UT))

Here f(I) is the integral of the pair's source slope k(I) = k0 + k1·L + k2·L² over ln I from 100 nA
(L = ln(I/100 nA)). N is 1, 2 or 4 log slices from the ASEL pins, r is the ratio of the log and
antilog tail units, Iin' is the input mirror's copy, and Ic is Iout divided by the output stage's
ratio. Vos is the input-referred offset of a slice and Ioff is the current that a log slice switched
off still passes into VC. Both depend on the voltage of VC, which follows Iout, so both are cubics
in x. EN low sets Iout to zero. The logic pins are decoded about VDD/2.

IIN is a diode from VDD, so the pin sits at VDD − vpin at 100 nA. The log side sees the diode
current only, and the pin capacitance (the host's and cin) forms the input pole with the diode. IREF
is a 1 GΩ load, because the model takes Ix and Iw from its parameters.

The model carries no headroom limits, mismatch, noise or supply current. Outside 10 nA to 1 µA the
cubics are held at their end values.

2. Parameters
=============

Every parameter is fitted by model/run_model.py from block benches at the corner being run, and
never from the macro's transfer curve. The table gives each group and the bench it comes from.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Meaning
     - Block bench
   * - k0, k1, k2
     - source slope of the log pair
     - benches/model/pair.sp, MA of one seslog_logcell, gate from seslog_bias
   * - m, islice
     - tanh slope factor and current of one slice
     - benches/model/slice.sp, four slices on
   * - offset and its slope, curve and cube
     - Vos against x
     - slice.sp at VC 0.15 V to 0.95 V below VDD, mapped to x through the output stage's VC
   * - off_current and its slope, curve and cube
     - Ioff against x
     - slice.sp with one and two slices on
   * - tail_ratio, ratio_x, ratio_w
     - bias units, Ix and Iw against 100 nA
     - benches/model/mirrors.sp, seslog_bias from the bench reference source
   * - ratio_in, vpin, npin, cin
     - input mirror copy, pin diode, pin capacitance at 10 kHz
     - mirrors.sp, seslog_inmirror
   * - ratio_out and its slope, curve and cube
     - Mout against Mc, ln ratio against x
     - mirrors.sp, seslog_outstage
   * - x_low, x_high
     - range of x over which the cubics hold
     - fixed, 10 nA to 1 µA plus 0.05 Np

The values come from the block benches alone. The form of the model, the terms it carries and the
cubic order of the offset and the output ratio were chosen while its output was compared with the
macro's.

3. Bench
========

The bench ``model`` runs ``python3 model/run_model.py`` once for each corner. The script compiles
the OSDI file when it is missing or older than the source, runs the three block decks and the macro
deck (benches/model/macro.sp, driven and loaded as benches/transfer.sp) in ngspice, fits the model,
writes the model card into the run folder, and runs the model deck (benches/model/model.sp) with the
same stimuli and load. It prints one ``error_db`` line for each of the 21 points (10 nA to 1 µA,
three points a decade, each α), the parameters as ``model_NAME`` and the fits' residuals as
``fit_NAME``. It exits non-zero when a simulation fails, a table cannot be read or a fit cannot be
made.

The decks include $SIGNOFF_NETLIST, the netlist of the bench's cells that signoff writes into the
run folder. The configuration gives seslog_logcell a layout key, so that netlist holds the log cell
as extracted by Magic from build/layout/seslog_logcell.gds (capacitance only), and the other leaves
as their schematic netlists. The pair, slice and mirrors decks, and the macro deck, all use the
extracted log cell.

The decks run with their own .spiceinit, without the HSPICE compatibility mode of signoff's, because
under that mode the slice sweep falls back to gmin stepping at nearly every point and takes about 30
times longer.

4. Agreement
============

The table gives the worst error of the model against the transistor macro at each corner, from
``signoff sim signoff/seslog.toml model --corner CORNER --out build/h5/model_CORNER`` run on
2026-12-24 at 02:53 UTC, with the log cell extracted. The limit is ±0.5 dB. The run time is that of
run_model.py alone, with the three corners run at once; the slice sweep takes most of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error
     - Point
     - Range of the 21 points
     - Run time
   * - tt
     - −0.043 dB
     - α = 1/2, 1 µA
     - −0.043 to +0.008 dB
     - 145 s
   * - ss_cold
     - −0.042 dB
     - α = 1/2, 1 µA
     - −0.042 to +0.014 dB
     - 198 s
   * - ff_hot
     - −0.042 dB
     - α = 1/2, 1 µA
     - −0.042 to +0.016 dB
     - 124 s

signoff sim reports the row as met on the schematic and names the five leaves that it took from
their schematics, and the log cell is not among them. The run folder's cells.spice, which
$SIGNOFF_NETLIST names, holds seslog_logcell under the heading "extracted by Magic", with its wiring
capacitors.

5. Fitted parameters
====================

The table gives the parameters fitted at each corner in the runs of section 4. The offset,
off-current and output ratio terms are the coefficients of x⁰ to x³, with x in nepers, and x_low and
x_high are −2.353 and +2.353 at every corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - k0
     -
     - 1.1119
     - 1.1671
     - 1.0575
   * - k1
     -
     - 0.0630
     - 0.0857
     - 0.0401
   * - k2
     -
     - 0.01326
     - 0.01697
     - 0.00845
   * - m
     -
     - 3.094
     - 3.185
     - 3.007
   * - islice
     - nA
     - 50.96
     - 50.82
     - 51.06
   * - tail_ratio
     -
     - 1.0000
     - 1.0000
     - 1.0000
   * - offset
     - mV
     - -0.070
     - -0.339
     - +0.288
   * - offset_slope
     - mV
     - +0.1254
     - +0.1276
     - +0.1370
   * - offset_curve
     - mV
     - +0.00153
     - +0.00272
     - -0.00402
   * - offset_cube
     - mV
     - +0.00030
     - -0.00026
     - +0.00164
   * - off_current
     - pA
     - -3.20
     - -5.91
     - -52.71
   * - off_current_slope
     - pA
     - +1.387
     - +1.527
     - +1.276
   * - off_current_curve
     - pA
     - -0.0343
     - -0.0069
     - -0.1320
   * - off_current_cube
     - pA
     - +0.0072
     - -0.0010
     - +0.0284
   * - ratio_x
     -
     - 1.0086
     - 0.9928
     - 1.0229
   * - ratio_w
     -
     - 1.0086
     - 0.9928
     - 1.0229
   * - ratio_in
     -
     - 0.9998
     - 0.9994
     - 1.0002
   * - ratio_out
     -
     - 1.0001
     - 1.0003
     - 0.9999
   * - ratio_out_slope
     -
     - -7.81e-5
     - -6.02e-5
     - -9.74e-5
   * - ratio_out_curve
     -
     - +1.44e-5
     - +1.03e-5
     - +1.86e-5
   * - ratio_out_cube
     -
     - -9.89e-6
     - -1.02e-5
     - -1.16e-5
   * - vpin
     - V
     - 0.942
     - 1.007
     - 0.846
   * - npin
     -
     - 2.212
     - 2.271
     - 2.081
   * - cin
     - fF
     - 454
     - 469
     - 438

The values are plausible for the drawn cell. The same bench run at tt with ``--schematic`` (log cell
from its schematic netlist) gave k0 = 1.1123, k1 = 0.0624, k2 = 0.01354, m = 3.110,
islice = 50.99 nA and an offset of −0.110 mV. The extracted cell thus moves k0, m and islice by less
than 1 %, k1 and k2 by 1 and 2 %, the offset by 0.04 mV and the worst error by 0.005 dB. The fits
are DC fits, which the extracted wiring capacitance does not enter. The bias, mirror and pin
parameters were the same in both runs, and the output ratio's terms differed by less than 0.2 %.

Over 10 nA to 1 µA the source slope k rises from 1.04 to 1.33 at tt, from 1.06 to 1.45 at ss_cold
and from 1.01 to 1.20 at ff_hot, as the pair moves from weak towards moderate inversion. m lies 3 to
5 % over the single-slice figures of doc/characterisation.rst, which were read with the output held
at 1.2 V, and follows the same order across the corners. islice lies 3 % over the 49.3 nA tail unit
that mirrors.sp reads at tt.

The input pole is set by vpin, npin and cin. vpin follows the pfet threshold across the corners. The
pin conductance read at 10 kHz and 100 nA (1.74 µS at tt) agrees with Iin/(npin·UT). cin is about a
third of the 1.3 pF oxide capacitance of the input mirror's two 20 µm by 4 µm pfets, as expected of
gates in weak inversion, and includes the 20 fF wire estimate of the schematic. With the host's
1 pF, the pole lies near 19 kHz at 10 nA and 190 kHz at 100 nA at tt.

6. Envelope record
==================

``make envelope`` runs one second of a stepped input envelope on the model fitted at tt and writes
doc/envelope_table.rst. The envelope steps by 10 dB every 100 ms from 10 nA to 1 µA and back, with a
10 % ripple at 2 kHz, through the bench's source impedance and into the bench load. At 10 nA, 100 nA
and 1 µA, the inputs that the model bench also reads, the mean output at the end of each step
differs from the law by the model's own DC error there to within 0.01 dB. The output settles to 1 dB
within about 11 µs of each edge, and the record shows no ringing and no drift.

The depth of the ripple on the output falls short of the law's at the low end, by 1.8 dB at 10 nA
for α = 1/4 and 1.4 dB for α = 1/2, because the local exponent there is below α. The slope of the
transistor macro's DC curve in the wide record's run at tt, read at 10, 31.6, 100 and 316 nA and
1 µA, gives the same shortfall to within 0.15 dB at each of these inputs and each α, and the input
pole accounts for less than 0.1 dB of it.
