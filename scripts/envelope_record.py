#!/usr/bin/env python3
# ==============================================================================
# envelope_record.py  One-second envelope record on the fitted model
# ==============================================================================

import argparse
import datetime
import math
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import run_model                               # noqa: E402
from seslog.measure import read_table                     # noqa: E402
from seslog.records import BAND_DB, failure_notes, step_figures   # noqa: E402

OUT   = ROOT / "build" / "records" / "envelope"
TABLE = ROOT / "doc" / "envelope_table.rst"

# ------------------------------------------------------------------------------
# Stimulus and record
# ------------------------------------------------------------------------------

LEVELS     = (10e-9, 31.6228e-9, 100e-9, 316.228e-9, 1e-6, 316.228e-9, 100e-9, 31.6228e-9, 10e-9)   # A
STEP       = 0.1        # s, one level
EDGE       = 1e-6       # s, rise or fall between levels
STOP       = 1.0        # s, the last level holds to the end
DEPTH      = 0.1        # ripple, share of the envelope
RIPPLE     = 2e3        # Hz
TIME_MAX   = 10e-6      # s, 50 points a ripple period
WINDOW     = 10e-3      # s, mean at the end of each step, 20 ripple periods
SETTLE_MAX = 1e-3       # s, slowest settling accepted after a step
WIDTH      = 100        # characters, table text
ALPHAS     = ((0, 0.25, "1/4", 0, 0), (1, 0.5, "1/2", 0, 1), (2, 1.0, "1", 1, 0))   # code, alpha, label, ASEL1, ASEL0


# ------------------------------------------------------------------------------
# Fitted model at tt
# ------------------------------------------------------------------------------

def model_run(out, given):
    """Folder of a model bench run at tt, run here unless given."""
    if given is not None:
        folder = given.resolve()
        return folder, f"signoff sim signoff/seslog.toml model --corner tt (run folder {folder.relative_to(ROOT)})"
    target = out / "model_tt"
    shutil.rmtree(target, ignore_errors=True)
    command = ["signoff", "sim", "signoff/seslog.toml", "model", "--corner", "tt", "--out",
               str(target.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    (out / "model_tt.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise run_model.BenchError(f"the model bench failed at tt (see {out.relative_to(ROOT)}/model_tt.log)")
    return target / "spec" / "model" / "tt", " ".join(command)


def stamp_of(path):
    moment = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def envelope():
    """PWL points of the stepped envelope, in A as volts."""
    points = [(0.0, LEVELS[0])]
    for index in range(1, len(LEVELS)):
        points += [(index * STEP, LEVELS[index - 1]), (index * STEP + EDGE, LEVELS[index])]
    points.append((STOP, LEVELS[-1]))
    return "\n+ ".join(f"{moment:.9g} {level:.9g}" for moment, level in points)


def simulate(out, fitted, osdi, code, asel1, asel0):
    folder = out / f"asel{code}"
    folder.mkdir(parents=True, exist_ok=True)
    run_model.spice_init(folder)
    tokens = {"SIGNOFF_HEADER": fitted / "header.spice", "MODEL_CARD": fitted / "model_card.spice",
              "ROOT": ROOT, "OSDI": osdi, "ASEL1": asel1, "ASEL0": asel0, "CODE": code,
              "DEPTH": DEPTH, "RIPPLE": f"{RIPPLE:g}", "ENVELOPE": envelope(), "STEP": f"{TIME_MAX:g}", "STOP": f"{STOP:g}"}
    output = f"envelope_asel{code}.txt"
    began = time.monotonic()
    try:
        run_model.simulate(run_model.expand("envelope", folder, tokens), [output])
    except run_model.BenchError as error:
        return code, None, str(error), time.monotonic() - began
    return code, folder / output, None, time.monotonic() - began


def figures(path, alpha):
    table = read_table(path, ["time", "source", "output"])
    if table["time"][-1] < STOP * (1 - 1e-6):
        raise ValueError(f"{path}: record ends at {table['time'][-1]:g} s, before {STOP:g} s")
    rows = []
    for index, level in enumerate(LEVELS):
        start = index * STEP
        end = STOP if index == len(LEVELS) - 1 else start + STEP
        rows.append(step_figures(table["time"], table["source"], table["output"], alpha, start, end, level,
                                 DEPTH, RIPPLE, WINDOW))
    return rows


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def missed(row):
    mean = row["mean_error_db"]
    settled = row["settle_s"]
    return not math.isfinite(mean) or abs(mean) > BAND_DB or settled is None or settled > SETTLE_MAX


def current(level):
    return f"{level * 1e9:.3g} nA" if level < 1e-6 else f"{level * 1e6:.3g} uA"


def decibels(value, limit=None):
    if value is None or not math.isfinite(value):
        return "no output (missed)" if limit is not None else "no output"
    text = f"{value:+.3f}"
    return text + " (missed)" if limit is not None and abs(value) > limit else text


def settle(seconds):
    if seconds is None:
        return "not settled (missed)"
    text = f"{seconds * 1e6:.1f}"
    return text + " (missed)" if seconds > SETTLE_MAX else text


def write_table(results, failures, model_command, model_stamp, command, stamp, table=TABLE):
    lines = [
        f".. Generated by scripts/envelope_record.py (make envelope) on {stamp}; do not edit.",
        f".. Model fitted at tt by {model_command} on {model_stamp}.",
        f".. Runs: {command}, one ngspice run for each alpha.",
        "",
        "Envelope record",
        "===============",
        "",
        *textwrap.wrap(
            f"The record was run on {stamp} on the Verilog-A model fitted at tt. The input envelope steps "
            "by 10 dB every 100 ms from 10 nA to 1 uA and back, and holds at 10 nA to the end of the "
            f"second. A {DEPTH * 100:g} % ripple at {RIPPLE / 1e3:g} kHz rides on it, fed through the bench's "
            "source of 10 GOhm and 1 pF, and IOUT drives the bench load. The transient uses gear with a "
            f"time step of at most {TIME_MAX * 1e6:g} us.", WIDTH),
        "",
        *textwrap.wrap(
            f"The table below gives, for each step, the output's mean over the last {WINDOW * 1e3:g} ms "
            "against the law's mean over the ripple, and the time after the step's edge until the output "
            f"stays within {BAND_DB:g} dB of the law, point by point. The ripple column compares the depth "
            f"of the {RIPPLE / 1e3:g} kHz ripple on the output (its amplitude over its mean) with that on the "
            f"law over the same window. The drift column compares the mean with that of the "
            f"{WINDOW * 1e3:g} ms before. A mean error over {BAND_DB:g} dB, a settling time over "
            f"{SETTLE_MAX * 1e3:g} ms or a dead output is marked as missed.", WIDTH),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Alpha",
        "     - Step at (ms)",
        "     - Envelope",
        "     - Mean error (dB)",
        "     - Settling (us)",
        "     - Ripple (dB)",
        "     - Drift (dB)",
    ]
    for code, _, label, *_ in ALPHAS:
        for index, level in enumerate(LEVELS):
            lines += [f"   * - {label}", f"     - {index * STEP * 1e3:.0f}", f"     - {current(level)}"]
            if code not in results:
                lines += ["     - run failed"] * 4
                continue
            row = results[code][index]
            lines += [f"     - {decibels(row['mean_error_db'], BAND_DB)}", f"     - {settle(row['settle_s'])}",
                      f"     - {decibels(row['ripple_db'])}", f"     - {decibels(row['drift_db'])}"]
    lines += failure_notes((f"alpha {label}", reason) for label, reason in failures)
    table.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the envelope record on the fitted model.")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs")
    parser.add_argument("--model-run", type=Path, help="run folder of the model bench at tt, spec/model/tt")
    parser.add_argument("--table", type=Path, default=TABLE, help="table to write")
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    fitted, model_command = model_run(out, arguments.model_run)
    for name in ("header.spice", "model_card.spice"):
        if not (fitted / name).is_file():
            raise run_model.BenchError(f"{fitted} holds no {name}")
    osdi = run_model.compile_model()
    command = f"ngspice -b {out.relative_to(ROOT)}/ASEL/envelope.sp"

    results, failures = {}, []
    alphas = {code: (alpha, label) for code, alpha, label, *_ in ALPHAS}
    with ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, 3))) as pool:
        runs = pool.map(lambda entry: simulate(out, fitted, osdi, entry[0], entry[3], entry[4]), ALPHAS)
        for code, path, error, seconds in runs:
            alpha, label = alphas[code]
            print(f"alpha {label}: {'failed' if error else 'done'}, {seconds:.0f} s")
            if error:
                failures.append((label, error))
                continue
            try:
                results[code] = figures(path, alpha)
            except ValueError as error:
                failures.append((label, str(error)))
    write_table(results, failures, model_command, stamp_of(fitted / "model_card.spice"), command, stamp,
                arguments.table)
    misses = sum(missed(row) for rows in results.values() for row in rows)
    print(f"wrote {arguments.table}; {len(failures)} of {len(ALPHAS)} runs failed, {misses} steps missed")
    return 1 if failures or misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run_model.BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"envelope_record: {error}", file=sys.stderr)
        sys.exit(1)
