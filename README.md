# Seslog

Seslog is a current-mode power-law compressor macro on SKY130 for the envelope path of a
hearing-aid or cochlear-implant processor. It computes Iout = Iw·(Iin/Ix)^α over 10 nA to 1 µA,
with Ix = Iw = Iref = 100 nA and α = 1/4, 1/2 or 1 selected by two pins, from one supply of 1.62
to 1.98 V over 0 to 70 °C. It powers down to leakage and wakes on its enable pin.

A source-driven pfet_01v8 pair in weak inversion turns the input into UT·ln(Iin/Ix), a
transconductor of one, two or four 50 nA slices turns that into a current on the summing node VC,
and an identical cell of four slices inside a feedback loop turns it back into an exponential.
Because both cells are the same cell, UT and the transconductor's slope cancel and α is a count
ratio of slices. VC drives the output mirror through a level-shifting source follower, which keeps
VC clear of the OTA loads and of the OTA floor at every process card, and a release timer holds
IOUT open after each wake-up until the loop has settled. A supply detector restarts that delay
after a supply ramp from below its threshold (datasheet section 6.7). A dip of VDD below the
operating range that stays above the threshold is not muted, and one below it only once the
detector has seen it, so IOUT can carry the loop's recovery after such a dip. The gate of the
output device is held through every change of ASEL until the loop has settled to the new α. The
log cell is drawn in Magic and every figure below simulates its extracted netlist, with the other
leaves from their schematics.

## Block diagram

```
IIN ◄─ seslog_inmirror ── Iin ──► SA ┐
                  IX (bias) ───────► SB ├─ xlog: seslog_logcell ──── OUT ──┐
     slices on by α (bias) ◄─ T1..T4 ───┘                                  │
                                                                           ├── VC ──► seslog_outstage ── Mout ─ mute ──► IOUT
                  IW (bias) ───────► SA ┐                                  │    (Cc, follower)   │          ▲
              FB (Mc current) ─────► SB ├─ xantilog: seslog_logcell ─ OUT ─┘                     │ Mc       │ RUN, RUNB
          four slices on (bias) ◄─ T1..T4 ──┘                                                    │          │
                          ▲                                                                      │   seslog_start, seslog_por
                          └──────────────────────────────── FB ◄────────────────────────────────┘   (release timer, supply detector)

IREF ──► seslog_bias ──► VG (both cells), VCP (cascodes), IX, IW, eight 50 nA tail units, TF, TT
EN, ASEL[1:0] ──► seslog_ctrl ──► ON, ONB, U1, U2 ──► switches in bias, inmirror, outstage and start
ASEL[1:0] ──► seslog_hold ──► HOLD, HOLDB ──► hold switch on the gate of Mout
```

## Results

The table gives every row of the locked limits and of the project's own with its measured worst
case, from the sign-off run `signoff run signoff/seslog.toml` of 2026-12-24 (14:13 UTC, in a fresh clone by `.ci/run`) at the corners tt (1.8 V, 27 °C),
ss_cold (1.62 V, 0 °C, high R and C) and ff_hot (1.98 V, 70 °C, low R and C). The log cell is
simulated from its extracted layout (capacitance only) and the other leaves and the control decoder
(synthesised to sky130_fd_sc_hd cells) from their schematic netlists. The drawn cell has its own
configuration, `signoff run signoff/seslog_logcell.toml`, with DRC, LVS, extraction and a slice
offset row. Both runs end SIGNOFF PASS.

| Row | Limit | Measured worst | Corner | Source |
|---|---|---|---|---|
| conformance, 10 nA to 1 µA, α = 1/2 | ±1 dB | +0.87 dB | ss_cold | extracted log cell |
| exponent, 30 to 300 nA, each α | ±5 % | −1.41 % | ss_cold | extracted log cell |
| balance_mismatch, Iin = Ix, α = 1/2, 3σ of 30 samples | ±2 dB | −1.44 dB | tt | extracted log cell |
| bandwidth at 30 nA | ≥ 20 kHz | 22.7 kHz | ss_cold | extracted log cell |
| power, 100 nA, α = 1/2 | ≤ 5.4 µW | 4.36 µW | tt | extracted log cell |
| powerdown, no input | ≤ 50 nA | 2.30 nA | ff_hot | extracted log cell |
| wakeup to 1 dB, 100 nA | ≤ 200 µs | 136.0 µs | ss_cold | extracted log cell |
| function_typical, each α, 10 nA to 1 µA | ±1 dB | +0.72 dB | tt | extracted log cell |
| function, each α, every corner | ±1 dB | +0.78 dB | ss_cold | extracted log cell |
| loop_stability, Iout = 10 nA, 100 nA and 1 µA | ≥ 45° | 47.0° | ff_hot | extracted log cell |
| model_agreement, 7 inputs, each α | ±0.5 dB | −0.04 dB | tt | model against transistors |
| logic_bench, 272 checks | 0 failures | 0 | RTL in Icarus | RTL |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus | RTL |
| flow_slack, slow and fast, 5 % derate | ≥ 0 ns | +4.12 ns | stock OpenROAD flow | routed |
| flow_violations | 0 | 0 | stock OpenROAD flow | routed |
| vc_top_margin, VDD − VC at 10 nA (own row) | ≥ 0.2 V | 0.307 V | ff_hot | extracted log cell |
| vc_floor_margin, VC over the OTA floor at 1 µA (own row) | ≥ 0.1 V | 0.230 V | ss_cold | extracted log cell |
| load_range, IOUT at 0.2 V and VDD − 0.5 V (own row) | ±1 dB | +0.87 dB | ss_cold | extracted log cell |
| wakeup_overshoot, 27 cases (own row) | ≤ +3 dB | +2.69 dB | ff_hot | extracted log cell |
| powerup_overshoot, 10 µs and 1 ms supply ramps, EN high (own row) | ≤ +3 dB | +2.69 dB | ff_hot | extracted log cell |
| powerup_settle, end of the ramp to 1 dB of the law (own row) | ≤ 200 µs | 140.3 µs | ss_cold | extracted log cell |
| asel_excursion, six α changes at three inputs (own row) | ≤ 3 dB | 0.69 dB | ff_hot | extracted log cell |
| asel_settle (own row) | ≤ 200 µs | 137.2 µs | ss_cold | extracted log cell |
| enable_overshoot, EN low pulses of 0.5 to 50 µs (own row) | ≤ +3 dB | +0.67 dB | ff_hot | extracted log cell |
| slice_offset, drawn log cell, 3σ of 30 samples (own row) | ±7 mV | +4.31 mV | ff_hot | extracted log cell |
| conformance_tight (stretch) | ±0.5 dB | +0.76 dB, missed | tt | extracted log cell |

The drawn log cell occupies 17,516 µm². Four planted faults stand in the configurations, each a
patch in tests/faults/ that the sign-off applies to a copy of the project: antilog tails wired to
the log cell's enables, which the exponent row catches; one finger of Mout left off, which moves the
model's fitted output mirror ratio and fails the conformance row; a slip in the ASEL decode, which
the logic bench catches; and the log pair's source strips stopped one short in the layout script,
which LVS catches. All four were caught in the runs above.

The stretch row is out of reach with the transconductors' tanh residual, about 0.5 dB at the ends
of the range. What is still open (the conformance margin at the crossings, the supply step, the
loop targets, the spike at each fall of EN and the supply dip below the range) is listed in
signoff/pending, which CI prints. doc/architecture.rst has the design of the output stage
and the start-up, doc/crossings_table.rst the crossings run outside CI, and doc/transfer_tt.png,
written by `make transfer`, the transfer curve at tt.

The datasheet, doc/datasheet.rst, holds the rest: the pins, the operating conditions, the worst
figures by corner, the pin voltages, noise, load range, wake-up and supply figures for integration,
and the plots written by `make plots`.

## Tools

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with
the OpenROAD flow scripts in $FLOW_HOME, GNU make, Python 3 with its venv module, the SKY130 PDK in
$PDK_ROOT, OpenVAF, and `signoff`, the sign-off command installed on the machine. The build makes
its own Python environment under build/venv with the pinned packages of requirements.txt (numpy,
scipy, pytest, matplotlib). `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending.

## Use

Two commands do all the set-up and work:

    make transfer    # the transfer curve at tt as a table, and doc/transfer_tt.png
    make check       # netlists, layout, unit tests, both sign-off runs, open items

Both make the Python environment of requirements.txt under build/venv first. `make check` is the project's test
command and the one CI runs (`.ci/run`). One bench at one corner runs with
`signoff sim signoff/seslog.toml BENCH --corner tt`. The targets below run outside CI, and each
rewrites a committed file in doc/.

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | the shortest benches at the six corner crossings | doc/crossings_table.rst |
| `make wide` | the transfer from 1 nA to 10 µA at every corner and crossing | doc/wide_table.rst |
| `make envelope` | a one-second stepped envelope on the model fitted at tt | doc/envelope_table.rst |
| `make plots` | transfer, ac and wake-up benches for the datasheet's plots | doc/transfer_corners.png, doc/wakeup.png, doc/ac_30n.png |
| `make datasheet-rows` | nothing; reads the last sign-off reports | doc/rows_table.rst |
| `make layout-png` | nothing; reads the built GDS | doc/layout_logcell.png |

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | the seven analog leaves (seslog_logcell, seslog_inmirror, seslog_outstage, seslog_bias, seslog_start, seslog_por, seslog_hold) and the macro's symbol seslog.sym |
| layout/ | the Magic scripts of the drawn log cell and its LEF, and the script of its picture |
| views/ | seslog.v, the macro's pin view for the digital side |
| rtl/ | seslog_ctrl, the ASEL and EN decode |
| scripts/ctrl/ | synthesis script, the dont-use list shared with the flow, and the generator of the decoder's SPICE view |
| spice/seslog.spice | the hand-written top level |
| benches/ | ngspice decks of the sign-off benches around the harness benches/fixture.spice; benches/block/ holds the pair, slice, log cell offset, release timer and supply detector benches |
| seslog/ | measurement code (exponent fit, conformance, bandwidth, settle time) |
| model/ | Verilog-A model, its parameter fit from block benches, and the model bench command (doc/model.rst) |
| tb/, scripts/logic/, scripts/flow/ | the decoder's self-checking bench and its stock-flow run |
| signoff/ | the macro's and the drawn log cell's sign-off configurations, the locked limits and the open items |
| tests/ | pytest tests; tests/cases/ holds the inputs they use |
| scripts/ | crossings, long records, plots and the datasheet's row table, each run by a make target |
| doc/ | datasheet, model, long records, architecture of the output stage and start-up, design review, crossings, characterisation and design notes |
