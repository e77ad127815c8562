#!/usr/bin/env python3
# ==============================================================================
# plots.py  Datasheet plots from sign-off bench runs
# ==============================================================================

import argparse
import datetime
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from seslog import measure

OUT     = ROOT / "build" / "plots"
DOC     = ROOT / "doc"
CONFIG  = "signoff/seslog.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
ALPHAS  = (0.25, 0.5, 1.0)
LABELS  = ("1/4", "1/2", "1")
STYLES  = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
COLORS  = ("tab:blue", "tab:orange", "tab:green")

# wake-up case of the plot, and the EN edge of benches/wakeup.sp
WAKEUP_CORNER = "tt"
WAKEUP_CODE   = 1
WAKEUP_LEVEL  = "100n"
EN_RISE       = 10e-6

# the output counts as released once it passes this share of its final value
RELEASE_SHARE = 0.01

WIDTH_IN = 8.0
DPI      = 100


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(bench, corner):
    folder = OUT / f"{bench}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner,
         "--out", str(folder.relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True, timeout=1800)
    data = folder / "spec" / bench / corner

    # signoff sim exits 1 on a missed row and keeps the records, so only a
    # run without its records is a failure
    if not any(data.glob("*.txt")):
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"signoff sim {bench} --corner {corner} left no records in {data}")
    return data


def records(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        folders = list(pool.map(lambda job: run(*job), jobs))
    return dict(zip(jobs, folders))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def new_figure(plt, rows, height):
    return plt.subplots(rows, 1, figsize=(WIDTH_IN, height), sharex=True,
                        gridspec_kw={"height_ratios": [2, 1]} if rows == 2 else None)


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def transfer_plot(plt, folders, stamp):
    figure, (top, bottom) = new_figure(plt, 2, 7.0)
    iin = None
    for corner in CORNERS:
        for code, (alpha, label, color) in enumerate(zip(ALPHAS, LABELS, COLORS)):
            table = measure.read_table(folders[("transfer", corner)] / f"transfer_asel{code}.txt",
                                       ["iin", "iout"])
            iin, iout = table["iin"], table["iout"]
            error = measure.conformance_db(iin, iout, alpha)
            top.loglog(iin * 1e9, iout * 1e9, STYLES[corner], color=color, linewidth=1.2,
                       label=f"alpha {label}, {corner}")
            bottom.semilogx(iin * 1e9, error, STYLES[corner], color=color, linewidth=1.2)
    for alpha in ALPHAS:
        top.loglog(iin * 1e9, measure.ideal_output(iin, alpha) * 1e9, color="black",
                   linewidth=0.6, alpha=0.6)
    top.plot([], [], color="black", linewidth=0.6, label="ideal law")
    top.set_ylabel("Iout (nA)")
    top.set_title(f"Transfer, signoff sim {CONFIG} transfer, tt, ss_cold, ff_hot, {stamp}\n"
                  "schematic netlists with the log cell extracted", fontsize=9)
    top.legend(fontsize=7, ncol=2)
    top.grid(True, which="major", linewidth=0.3)
    for limit in (-1.0, 1.0):
        bottom.axhline(limit, color="grey", linewidth=0.8)
    bottom.set_xlabel("Iin (nA)")
    bottom.set_ylabel("error from the law (dB)")
    bottom.grid(True, which="major", linewidth=0.3)
    save(figure, "transfer_corners.png")
    plt.close(figure)


def release_time(time, iout):
    final = measure.final_value(time, iout)
    after = np.nonzero((time >= EN_RISE) & (iout > RELEASE_SHARE * final))[0]
    if after.size == 0:
        raise SystemExit("the wake-up record never leaves its power-down level")
    return float(time[after[0]]), final


def wakeup_plot(plt, folders, stamp):
    path = folders[("wakeup", WAKEUP_CORNER)] / f"wakeup_asel{WAKEUP_CODE}_{WAKEUP_LEVEL}.txt"
    table = measure.read_table(path, ["time", "iout", "vc"])
    time, iout, vc = table["time"], table["iout"], table["vc"]
    expected = float(measure.ideal_output([100e-9], ALPHAS[WAKEUP_CODE])[0])
    measure.check_wakeup(time, iout, EN_RISE, expected)
    release, final = release_time(time, iout)
    settle = measure.settle_time(time, iout, EN_RISE, 1.0)

    figure, (top, bottom) = new_figure(plt, 2, 5.5)
    top.plot(time * 1e6, iout * 1e9, linewidth=1.0, label="IOUT")
    top.axhline(final * 1e9, color="grey", linewidth=0.6)
    bottom.plot(time * 1e6, vc, color="tab:red", linewidth=1.0, label="VC")
    for axis in (top, bottom):
        axis.axvline(EN_RISE * 1e6, color="black", linestyle="--", linewidth=0.8)
        axis.axvline(release * 1e6, color="tab:green", linestyle="--", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    top.text(EN_RISE * 1e6, final * 1.05e9, " EN rises", fontsize=8)
    top.text(release * 1e6, final * 0.5e9,
             f" output released {(release - EN_RISE) * 1e6:.1f} us after EN\n"
             f" within 1 dB {settle * 1e6:.1f} us after EN", fontsize=8)
    top.set_ylabel("IOUT (nA)")
    bottom.set_ylabel("VC (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Wake-up, alpha {LABELS[WAKEUP_CODE]}, Iin 100 nA, signoff sim {CONFIG} wakeup, "
                  f"{WAKEUP_CORNER}, {stamp}\nschematic netlists with the log cell extracted",
                  fontsize=9)
    save(figure, "wakeup.png")
    plt.close(figure)


def ac_plot(plt, folders, stamp):
    figure, axis = plt.subplots(1, 1, figsize=(WIDTH_IN, 4.5))
    for corner in CORNERS:
        for code, (label, color) in enumerate(zip(LABELS, COLORS)):
            table = measure.read_table(folders[("ac", corner)] / f"ac_asel{code}.txt",
                                       ["frequency", "magnitude"])
            frequency, magnitude = table["frequency"], table["magnitude"]
            bandwidth = measure.bandwidth_hz(frequency, magnitude)
            axis.semilogx(frequency, 20 * np.log10(magnitude), STYLES[corner], color=color,
                          linewidth=1.2,
                          label=f"alpha {label}, {corner}, {bandwidth / 1e3:.1f} kHz")
    axis.set_ylim(-30, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dIout/dIin (dB)")
    axis.set_title(f"Small-signal response at 30 nA, signoff sim {CONFIG} ac, tt, ss_cold, "
                   f"ff_hot, {stamp}\nschematic netlists with the log cell extracted",
                   fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="lower left")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, "ac_30n.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches of the datasheet plots.")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--replot", action="store_true",
                        help="plot the records of the last run in build/plots without running")
    arguments = parser.parse_args(argv)

    jobs = [("wakeup", WAKEUP_CORNER)]
    jobs += [(bench, corner) for bench in ("transfer", "ac") for corner in CORNERS]
    if arguments.replot:
        folders = {job: OUT / f"{job[0]}_{job[1]}" / "spec" / job[0] / job[1] for job in jobs}
    else:
        folders = records(jobs, arguments.jobs)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stamp = datetime.date.today().isoformat()
    transfer_plot(plt, folders, stamp)
    wakeup_plot(plt, folders, stamp)
    ac_plot(plt, folders, stamp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
