# Seslog

Seslog is a current-mode power-law compressor macro on SKY130 for the envelope path of a
hearing-aid or cochlear-implant processor. It computes Iout = Iw·(Iin/Ix)^α over 10 nA to 1 µA,
with Ix = Iw = Iref = 100 nA and α = 1/4, 1/2 or 1 selected by two pins, from one supply of 1.62
to 1.98 V over 0 to 70 °C. It powers down to leakage and wakes on its enable pin.

A source-driven pfet_01v8 pair in weak inversion turns the input into UT·ln(Iin/Ix), a
transconductor of one, two or four 50 nA slices turns that into a current on the summing node VC,
and an identical cell of four slices inside a feedback loop turns it back into an exponential.
Because both cells are the same cell, UT and the transconductor's slope cancel and α is a count
ratio of slices. Every figure below is from transistors in ngspice, simulated from the schematics,
except the model row, which compares the Verilog-A model with them. Nothing is drawn yet.

## Block diagram

```
IIN ◄─ seslog_inmirror ── Iin ──► SA ┐
                  IX (bias) ───────► SB ├─ xlog: seslog_logcell ──── OUT ──┐
     slices on by α (bias) ◄─ T1..T4 ───┘                                  │
                                                                           ├── VC ──► seslog_outstage ── Mout ──► IOUT
                  IW (bias) ───────► SA ┐                                  │          (Cc)     │
              FB (Mc current) ─────► SB ├─ xantilog: seslog_logcell ─ OUT ─┘                   │ Mc
          four slices on (bias) ◄─ T1..T4 ──┘                                                  │
                          ▲                                                                    │
                          └──────────────────────────────── FB ◄──────────────────────────────┘

IREF ──► seslog_bias ──► VG (both cells), VCP (cascodes), IX, IW, eight 50 nA tail units
EN, ASEL[1:0] ──► seslog_ctrl ──► ON, ONB, U1, U2 ──► switches in bias, inmirror and outstage
```

## Results

The table gives every row of the locked limits with its measured worst case. All figures come from
the schematic netlists (xschem leaves, the hand-written top level and the control decoder
synthesised to sky130_fd_sc_hd cells), from the sign-off run `signoff run signoff/seslog.toml` at
the corners tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C, high R and C) and ff_hot (1.98 V, 70 °C, low
R and C). No figure is from an extracted layout. The run ends SIGNOFF PASS on what the
configuration holds, but the specification asks for conformance and bandwidth on extracted
transistors, and the drawn log cell, its analog configuration and its layout fault do not exist
yet. Those items stand in signoff/pending, so the macro is not released.

| Row | Limit | Measured worst | Corner | Source |
|---|---|---|---|---|
| conformance, 10 nA to 1 µA, α = 1/2 | ±1 dB | +0.77 dB | tt | schematic |
| exponent, 30 to 300 nA, each α | ±5 % | −2.20 % | ff_hot | schematic |
| balance_mismatch, Iin = Ix, α = 1/2, 3σ of 30 samples | ±2 dB | −1.52 dB | tt | schematic |
| bandwidth at 30 nA | ≥ 20 kHz | 27.6 kHz | ss_cold | schematic |
| power, 100 nA, α = 1/2 | ≤ 5.4 µW | 2.25 µW | tt | schematic |
| powerdown, no input | ≤ 50 nA | 1.28 nA | ff_hot | schematic |
| wakeup to 1 dB, 100 nA | ≤ 200 µs | 64 µs | tt | schematic |
| function_typical, each α, 10 nA to 1 µA | ±1 dB | +0.77 dB | tt | schematic |
| function, each α, every corner | ±1 dB | +0.77 dB | tt | schematic |
| loop_stability, Iout = 10 nA and 1 µA | ≥ 45° | 52° | tt | schematic |
| model_agreement, 7 inputs, each α | ±0.5 dB | +0.10 dB | ss_cold | model against schematic |
| logic_bench, 272 checks | 0 failures | 0 | RTL in Icarus | RTL |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus | RTL |
| flow_slack, slow and fast, 5 % derate | ≥ 0 ns | +4.25 ns (hold, fast) | stock OpenROAD flow | routed |
| flow_violations | 0 | 0 | stock OpenROAD flow | routed |
| conformance_tight (stretch) | ±0.5 dB | +0.77 dB, missed | tt | schematic |

Three planted faults stand in signoff/seslog.toml, each a patch in tests/faults/ that the sign-off
applies to a copy of the project: antilog tails wired to the log cell's enables, which the exponent
row catches; the log pair drawn at minimum length, which moves the model's fitted source slope and
fails the conformance row; and a slip in the ASEL decode, which the logic bench catches. All three
were caught in the run above.

The stretch row is out of reach with the transconductors' tanh residual alone, which is about
0.5 dB at the ends of the range. The parts not built yet are listed in signoff/pending, which
CI prints. doc/datasheet.rst has the pins, the operating points and the
figures at every corner, and doc/transfer_tt.png, written by `make transfer`, shows the transfer
curve at tt from the schematic.

## Tools

The project needs ngspice 45, xschem, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow
scripts in $FLOW_HOME, GNU make, Python 3 with numpy, scipy, pytest and matplotlib, the SKY130 PDK
in $PDK_ROOT, OpenVAF, and `signoff`, the sign-off command installed on the machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending.

## Use

Two commands do all the set-up and work:

    make transfer    # the transfer curve at tt as a table, and doc/transfer_tt.png
    make check       # netlists, unit tests, sign-off run, open items

Both install the Python packages of requirements.txt first. `make check` is the project's test
command and the one CI runs (`.ci/run`). One bench at one corner runs with
`signoff sim signoff/seslog.toml BENCH --corner tt`.

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | the four analog leaves: seslog_logcell, seslog_inmirror, seslog_outstage, seslog_bias |
| rtl/ | seslog_ctrl, the ASEL and EN decode |
| scripts/ctrl/ | synthesis script and the generator of the decoder's SPICE view |
| spice/seslog.spice | the hand-written top level |
| benches/ | ngspice decks of the sign-off benches; benches/block/ holds the pair and slice benches |
| seslog/ | measurement code (exponent fit, conformance, bandwidth, settle time) |
| model/ | Verilog-A model, its parameter fit from block benches, and the model bench command |
| tb/, scripts/logic/, scripts/flow/ | the decoder's self-checking bench and its stock-flow run |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests; tests/cases/ holds the inputs they use |
| doc/ | datasheet, design review, characterisation and design notes |
