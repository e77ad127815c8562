#!/usr/bin/env python3
# ==============================================================================
# datasheet_rows.py  Worst-figure table of the datasheet from sign-off reports
# ==============================================================================

import argparse
import datetime
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "rows_table.rst"

# configuration, its report, and the rows it holds beside the locked ones
RUNS = [
    ("signoff/seslog.toml", "build/signoff/seslog/report.json",
     ["signoff/seslog.limits.toml", "signoff/seslog.toml"]),
    ("signoff/seslog_logcell.toml", "build/signoff/seslog_logcell/report.json",
     ["signoff/seslog_logcell.toml"]),
]

# what each bench simulates, where it is not the schematic netlists with the
# log cell extracted
SOURCES = {
    "logic":          "RTL in Icarus",
    "flow":           "routed by the stock OpenROAD flow",
    "model":          "Verilog-A model against the transistors, log cell extracted",
    "logcell_offset": "extracted log cell alone",
}
DEFAULT_SOURCE = "schematic netlists, log cell extracted"

# benches that run no analog corner; signoff reports them under tt
CORNERLESS = {
    "logic": "none",
    "flow":  "slow and fast cells",
}

CORNER = re.compile(r"\)\s+at\s+(\w+)")
STRETCH = re.compile(r"stretch row (\w+), (missed|met)\b[^:]*: (.*)")
# unit of a row as printed, and the scale from the row's own unit
UNITS = {"deg": ("°", 1.0), "us": ("µs", 1.0), "uW": ("µW", 1.0), "Hz": ("kHz", 1e-3)}


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def rows_of(paths):
    rows = []
    for path in paths:
        data = tomllib.loads((ROOT / path).read_text())
        rows += data.get("spec", [])
    if not rows:
        raise SystemExit(f"no [[spec]] rows in {', '.join(paths)}")
    return rows


def report_of(path):
    file = ROOT / path
    if not file.is_file():
        raise SystemExit(f"{path} is missing, so signoff run has to be run first")
    try:
        report = json.loads(file.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"{path} does not parse: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise SystemExit(f"{path} has no {key!r}")
    return report, datetime.datetime.fromtimestamp(file.stat().st_mtime, datetime.timezone.utc)


def changed_inputs(report):
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = (ROOT / name).resolve()
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else name)
    return changed


def spec_items(report, path):
    spec = report["checks"].get("spec")
    if not spec:
        raise SystemExit(f"{path} holds no spec check")
    items = {item["name"]: item for item in spec.get("items", [])}

    # a stretch row is reported in a note, not as an item
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            status = "fail" if match.group(2) == "missed" else "pass"
            items.setdefault(match.group(1), {"name": match.group(1), "status": status,
                                              "text": match.group(3)})
    return items


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def unit_of(row):
    unit = row.get("unit", "")
    return UNITS.get(unit, (unit, 1.0))


def with_unit(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit == "°" else f"{text} {unit}"


def number(value):
    if value == int(value) and abs(value) < 1000:
        return f"{int(value)}"
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:#.3g}"


def limit_text(row):
    unit, scale = unit_of(row)
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None and low == -high:
        return with_unit(f"±{high * scale:g}", unit)
    if low is not None and high is not None:
        return with_unit(f"{low * scale:g} to {high * scale:g}", unit)
    if low is not None:
        return with_unit(f"≥ {low * scale:g}", unit)
    return with_unit(f"≤ {high * scale:g}", unit)


def figure_text(row, value):
    unit, scale = unit_of(row)
    text = number(value * scale)
    if row.get("min") is not None and row.get("min") < 0 and value > 0:
        text = "+" + text
    return with_unit(text.replace("-", "−"), unit)


def table_rows(config, report_path, row_paths):
    report, stamp = report_of(report_path)
    items = spec_items(report, report_path)
    lines = []
    for row in rows_of(row_paths):
        name = row["name"]
        value = report["figures"].get(f"spec.{name}")
        item = items.get(name)
        if value is None or item is None:
            raise SystemExit(f"{report_path} has no figure for row {name}")
        match = CORNER.search(item.get("text", ""))
        if not match:
            raise SystemExit(f"{report_path}: row {name} names no corner")
        bench = row["figure"].split(".")[0]
        about = row.get("about", name)
        status = item.get("status", "")
        stretch = " (stretch)" if row.get("stretch") else ""
        worst = figure_text(row, value)
        if status == "fail":
            worst += ", missed"
        elif status != "pass":
            worst += f", {status}"
        lines += [
            f"   * - {name}{stretch}",
            f"     - {about}",
            f"     - {limit_text(row)}",
            f"     - {worst}",
            f"     - {CORNERLESS.get(bench, match.group(1))}",
            f"     - {SOURCES.get(bench, DEFAULT_SOURCE)}",
        ]
    run = (f"``signoff run {config}``, {stamp:%Y-%m-%d %H:%M} UTC, "
           f"verdict {report['verdict']}")
    return lines, run, changed_inputs(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/rows_table.rst from the reports.")
    parser.add_argument("--out", type=Path, default=TABLE, help="table file")
    arguments = parser.parse_args(argv)

    body, runs, notes = [], [], []
    for config, report_path, row_paths in RUNS:
        lines, run, changed = table_rows(config, report_path, row_paths)
        body += lines
        runs.append(run)
        if changed:
            notes.append(f"{config}: inputs changed since the run: {', '.join(changed)}")

    text = [
        ".. Generated by scripts/datasheet_rows.py (make datasheet-rows) from",
        ".. build/signoff/seslog/report.json and build/signoff/seslog_logcell/report.json.",
        ".. Do not edit.",
        "",
        "The worst figures below are taken from these runs:",
        "",
    ]
    text += [f"- {run}" for run in runs]
    text += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Condition",
        "     - Limit",
        "     - Worst",
        "     - Corner",
        "     - Simulated on",
    ]
    text += body
    arguments.out.write_text("\n".join(text) + "\n")
    print(f"wrote {arguments.out}")
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
