# Seslog behavioural model

## 1 Design

seslog_model.va is a Verilog-A model of the macro with the macro's pins (VDD VSS IIN IREF IOUT EN
ASEL1 ASEL0). It is compiled with OpenVAF to build/model/seslog_model.osdi and is continuous-time
only. The antilog loop is solved by the simulator: an internal node holds x = ln(Iout/Iw), and an
implicit contribution sets x so that the two OTA currents cancel on VC:

    N·r·Is·tanh((UT·(f(Iin') − f(Ix)) − Vos)/(2m·UT)) + (4 − N)·Ioff = 4·Is·tanh((UT·(f(Ic) − f(Iw)) + Vos)/(2m·UT))

Here f(I) is the integral of the pair's source slope k(I) = k0 + k1·L + k2·L² over ln I from 100 nA
(L = ln(I/100 nA)), N is 1, 2 or 4 log slices from the ASEL pins, r is the ratio of the log and
antilog tail units, Iin' is the input mirror's copy, and Ic = Iout divided by the output stage's
ratio. Vos is the input-referred offset of a slice and Ioff is the current that a log slice switched
off still passes into VC. Both depend on the voltage of VC, which follows Iout, so both are cubics in
x. EN low sets Iout to zero. The logic pins are decoded about VDD/2.

IIN is a diode from VDD, so the pin sits at VDD − vpin at 100 nA. The log side sees the diode
current only, so the pin capacitance (the host's and cin) forms the input pole with the diode.
IREF is a 1 GΩ load, because the model takes Ix and Iw from its parameters.

## 2 Parameters

Every parameter is fitted by run_model.py from block benches at the corner being run, and never from
the macro's transfer curve. The table gives each group and its source.

| Parameters | Meaning | Block bench |
|---|---|---|
| k0, k1, k2 | source slope of the log pair | benches/model/pair.sp, MA of one seslog_logcell, gate from seslog_bias |
| m, islice | tanh slope factor and current of one slice | benches/model/slice.sp, four slices on |
| offset, offset_slope, offset_curve, offset_cube | Vos against x | slice.sp at VC 0.15 V to 0.95 V below VDD, mapped to x through the output stage's VC |
| off_current and its slope, curve and cube | Ioff against x | slice.sp with one and two slices on |
| tail_ratio, ratio_x, ratio_w | bias units, Ix and Iw against 100 nA | benches/model/mirrors.sp, seslog_bias from the bench reference source |
| ratio_in, vpin, npin, cin | input mirror copy, pin diode, pin capacitance at 10 kHz | mirrors.sp, seslog_inmirror |
| ratio_out and its slope, curve and cube | Mout against Mc, ln ratio against x | mirrors.sp, seslog_outstage |
| x_low, x_high | range of x over which the cubics hold | fixed, 10 nA to 1 µA plus 0.05 Np |

## 3 Bench

The bench `model` runs `python3 model/run_model.py` once for each corner. It compiles the OSDI file
when it is missing or older than the source, runs the three block decks and the macro deck
(benches/model/macro.sp, driven and loaded as benches/transfer.sp) in ngspice, fits the model,
writes the model card into the run folder and runs the model deck with the same stimuli and load.
It prints one `error_db` line for each of the 21 points (10 nA to 1 µA, three points a decade, each
α), the parameters as `model_NAME` and the fits' residuals as `fit_NAME`. It exits non-zero when a
simulation fails, a table can't be read or a fit can't be made.

The decks run with their own .spiceinit, without the HSPICE compatibility mode of signoff's,
because under it the slice sweep falls back to gmin stepping at nearly every point and takes about
30 times longer.

## 4 Results

The table gives the worst error of the model against the transistor macro (schematic netlists) at
each corner, from `signoff sim` of this bench.

| Corner | Worst error | Point | Run time |
|---|---|---|---|
| tt | +0.037 dB | α = 1, 1 µA | 19 s |
| ss_cold | +0.100 dB | α = 1, 1 µA | 22 s |
| ff_hot | −0.063 dB | α = 1, 10 nA | 17 s |

The values of the parameters come from the block benches alone. The form of the model, which terms
it carries and the cubic order of the offset and output ratio, was chosen while its output was
compared with the macro's.

The model carries no headroom limits, mismatch, noise or supply current. Outside 10 nA to 1 µA the
cubics are held at their end values.
