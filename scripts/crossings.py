#!/usr/bin/env python3
# ==============================================================================
# crossings.py  Shortest benches at the corner crossings
# ==============================================================================

import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings_table.rst"

# -----------------------------------------------------------------------------
#  Crossings and figures
# -----------------------------------------------------------------------------

CROSSINGS = [
    # name         process vdd   temp passives  title
    ("ff_hot_low",  "ff",  1.62, 70, None,   "ff, 70 C, 1.62 V"),
    ("ss_cold_high", "ss", 1.98, 0,  None,   "ss, 0 C, 1.98 V"),
    ("ss_low_rc",   "ss",  1.62, 0,  "low",  "ss, 0 C, 1.62 V, low R and C"),
    ("ff_high_rc",  "ff",  1.98, 70, "high", "ff, 70 C, 1.98 V, high R and C"),
    ("sf_cold",     "sf",  1.62, 0,  None,   "sf, 0 C, 1.62 V"),
    ("fs_hot",      "fs",  1.98, 70, None,   "fs, 70 C, 1.98 V"),
]

FIGURES = [
    # bench      figure                 title                          low     high
    ("transfer", "conformance_db",      "conformance, alpha 1/2 (dB)", -1.0,   1.0),
    ("transfer", "exponent_error_pct",  "exponent error (%)",          -5.0,   5.0),
    ("transfer", "vc_top_margin_v",     "VC margin under VDD (V)",     0.2,    None),
    ("transfer", "vc_floor_margin_v",   "VC margin over the floor (V)", 0.1,   None),
    ("transfer", "tail_node_min_v",     "OTA tail node, lowest (V)",   None,   None),
    ("load",     "error_db",            "error into the load ends (dB)", -1.0, 1.0),
    ("function", "error_db",            "function error (dB)",         -1.0,   1.0),
    ("loop",     "phase_margin_deg",    "phase margin (degrees)",      45.0,   None),
    ("ac",       "bandwidth_hz",        "bandwidth at 30 nA (Hz)",     20e3,   None),
    ("wakeup",   "settle_us",           "wake-up (us)",                None,   200.0),
    ("wakeup",   "overshoot_db",        "wake-up peak (dB)",           None,   3.0),
    ("powerdown", "supply_na",          "power-down current (nA)",     None,   50.0),
    ("powerup",  "overshoot_db",        "power-up peak (dB)",          None,   3.0),
    ("powerup",  "settle_us",           "power-up settle (us)",        None,   200.0),
    ("asel",     "excursion_db",        "alpha change excursion (dB)", None,   3.0),
    ("asel",     "settle_us",           "alpha change settle (us)",    None,   200.0),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


# -----------------------------------------------------------------------------
#  Runs
# -----------------------------------------------------------------------------

def configuration(out=OUT, file_name="crossings.toml"):
    text = (ROOT / "signoff" / "seslog.toml").read_text()
    lines = [text, "", "# crossings, written by scripts/crossings.py"]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"',
                  f"vdd     = {vdd}", f"temp    = {temp}"]
        if passives:
            lines += [f'res     = "{passives}"', f'cap     = "{passives}"']
        lines.append("")
    out.mkdir(parents=True, exist_ok=True)
    path = out / file_name
    path.write_text("\n".join(lines))
    return path


def run(config, bench, corner):
    folder = OUT / "runs" / f"{corner}_{bench}"
    result = subprocess.run(
        ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
         "--out", str(folder.relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True, timeout=1800)
    figures = {}
    for log in sorted(folder.glob(f"spec/{bench}/{corner}/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
                except ValueError:
                    pass
    # figure names hold "error" in lower case; ngspice and signoff report "Error" and "ERROR"
    printed = result.stdout + result.stderr
    missed = "missed" in result.stdout and "Error" not in printed and "ERROR" not in printed
    return bench, corner, result.returncode, missed, figures


def benches_present():
    text = (ROOT / "signoff" / "seslog.toml").read_text()
    names = set(re.findall(r'^name\s*=\s*"(\w+)"', text, re.M))
    return [bench for bench in dict.fromkeys(bench for bench, *_ in FIGURES) if bench in names]


# -----------------------------------------------------------------------------
#  Table
# -----------------------------------------------------------------------------

def cell(values, low, high):
    if not values:
        return "no figure"
    least, greatest = min(values), max(values)
    text = f"{least:.3g}" if least == greatest else f"{least:.3g} to {greatest:.3g}"
    missed = (low is not None and least < low) or (high is not None and greatest > high)
    return text + (" (missed)" if missed else "")


def limit(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def write_table(results, failures, misses):
    stamp = datetime.date.today().isoformat()
    lines = [
        ".. Generated by scripts/crossings.py (make crossings); do not edit.",
        "",
        "Crossing figures",
        "================",
        "",
        f"The table below was written by ``make crossings`` on {stamp}, with the log cell",
        "extracted from its layout and the other leaves from their schematic netlists. Each",
        "cell gives the least and greatest figure the bench printed at that crossing. A",
        "figure outside its limit is marked as missed.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
    ]
    lines += [f"     - {title}" for *_, title in CROSSINGS]
    lines.append("     - Limit")
    for bench, figure, title, low, high in FIGURES:
        if not any((bench, corner) in results for corner, *_ in CROSSINGS):
            continue
        lines.append(f"   * - {title}")
        for corner, *_ in CROSSINGS:
            lines.append(f"     - {cell(results.get((bench, corner), {}).get(figure, []), low, high)}")
        lines.append(f"     - {limit(low, high)}")
    if misses:
        lines += ["", "These runs printed every figure but ended with a missed row:", ""]
        lines += [f"- {bench} at {corner}" for bench, corner in misses]
    if failures:
        lines += ["", "These runs failed, and their figures above are missing:", ""]
        lines += [f"- {bench} at {corner} (exit {code})" for bench, corner, code in failures]
    TABLE.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossings.")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    arguments = parser.parse_args(argv)

    config = configuration()
    jobs = [(bench, corner) for bench in benches_present() for corner, *_ in CROSSINGS]
    results, failures, misses = {}, [], []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for bench, corner, code, missed, figures in pool.map(lambda job: run(config, *job), jobs):
            results[(bench, corner)] = figures
            # signoff sim exits 1 when a row is missed, and prints its figures all the same
            if code == 0 and figures:
                continue
            if missed and figures:
                misses.append((bench, corner))
            else:
                failures.append((bench, corner, code))
    write_table(results, failures, misses)
    print(f"wrote {TABLE.relative_to(ROOT)}; {len(failures)} of {len(jobs)} runs failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
