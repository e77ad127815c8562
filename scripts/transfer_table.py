#!/usr/bin/env python3
# ==============================================================================
# transfer_table.py  Transfer curve at typical, table and plot
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from seslog import measure

ROOT   = Path(__file__).resolve().parent.parent
RUN    = ROOT / "build/signoff/seslog.sim.transfer/spec/transfer/tt"
PLOT   = ROOT / "doc/transfer_tt.png"
ALPHAS = (0.25, 0.5, 1.0)
LABELS = ("1/4", "1/2", "1")


def main():
    # one bench at one corner
    result = subprocess.run(["signoff", "sim", "signoff/seslog.toml", "transfer", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise SystemExit("signoff sim of the transfer bench failed")

    curves = []
    for code, alpha in enumerate(ALPHAS):
        table = measure.read_table(RUN / f"transfer_asel{code}.txt", ["iin", "iout"])
        curves.append((table["iin"], table["iout"], measure.conformance_db(table["iin"], table["iout"], alpha)))

    # table, every fourth point
    print()
    print(f"{'Iin (nA)':>10}" + "".join(f"{'Iout a=' + label + ' (nA)':>20}{'error (dB)':>12}" for label in LABELS))
    iin = curves[0][0]
    for index in range(0, len(iin), 4):
        row = f"{iin[index] * 1e9:10.2f}"
        for _, iout, error in curves:
            row += f"{iout[index] * 1e9:20.3f}{error[index]:12.3f}"
        print(row)
    for (iin, iout, error), alpha, label in zip(curves, ALPHAS, LABELS):
        print(f"alpha {label}: fitted exponent error {measure.exponent_error_pct(iin, iout, alpha):+.2f} %,"
              f" worst conformance {measure.worst(error):+.3f} dB")

    # plot
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for (iin, iout, error), alpha, label in zip(curves, ALPHAS, LABELS):
        line, = top.loglog(iin * 1e9, iout * 1e9, "o", markersize=3, label=f"alpha {label}")
        top.loglog(iin * 1e9, measure.ideal_output(iin, alpha) * 1e9, "-", color=line.get_color(), linewidth=0.8)
        bottom.semilogx(iin * 1e9, error, "o-", markersize=3, color=line.get_color())
    top.set_ylabel("Iout (nA)")
    top.set_title("Seslog transfer, log cell extracted, tt 1.8 V 27 C (signoff sim transfer)", fontsize=9)
    top.legend(fontsize=8)
    top.grid(True, which="both", linewidth=0.3)
    bottom.axhline(1.0, color="grey", linewidth=0.8)
    bottom.axhline(-1.0, color="grey", linewidth=0.8)
    bottom.set_xlabel("Iin (nA)")
    bottom.set_ylabel("error (dB)")
    bottom.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=90)
    print(f"plot: {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
