# ==============================================================================
# test_logic.py  Control decoder testbench and flow script
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "seslog_ctrl.sv"
BENCH = ROOT / "scripts" / "logic" / "run_bench.sh"
FLOW = ROOT / "scripts" / "flow" / "run_flow.sh"

FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9]+)$")
FIGURE_NAMES = {"failures", "checks", "unknown_outputs"}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found in PATH")
    return path


def run_bench(run_dir, *args):
    tool("iverilog")
    tool("vvp")
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([str(BENCH), *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line!r}"
        assert match[1] not in values, f"figure printed twice: {line!r}"
        values[match[1]] = int(match[2])
    assert set(values) == FIGURE_NAMES, result.stdout
    return values


def broken_copy(tmp_path, old, new):
    source = RTL.read_text()
    assert source.count(old) == 1, f"{old!r} not found once in {RTL}"
    copy = tmp_path / "seslog_ctrl.sv"
    copy.write_text("// Deliberate test bug: " + new + "\n"
                    + source.replace(old, new))
    return copy


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

def test_bench_passes(tmp_path):
    values = figures(run_bench(tmp_path / "run"))
    assert values["failures"] == 0
    assert values["checks"] > 0
    assert values["unknown_outputs"] == 0


def test_bench_catches_wrong_decode(tmp_path):
    rtl = broken_copy(tmp_path, "assign U2  = EN & ASEL1;",
                      "assign U2  = EN & ASEL0;")
    values = figures(run_bench(tmp_path / "run", str(rtl)))
    assert values["failures"] > 0
    assert values["checks"] > 0


# The XOR of ASEL1 with itself is x in simulation while ASEL1 is x, so the
# disabled state leaks an unknown to U2.
def test_bench_catches_unknown_output(tmp_path):
    rtl = broken_copy(tmp_path, "assign U2  = EN & ASEL1;",
                      "assign U2  = (EN & ASEL1) | (ASEL1 ^ ASEL1);")
    values = figures(run_bench(tmp_path / "run", str(rtl)))
    assert values["unknown_outputs"] > 0
    assert values["failures"] > 0


def test_bench_fails_on_compile_error(tmp_path):
    rtl = broken_copy(tmp_path, "assign U2  = EN & ASEL1;",
                      "assign U2  = EN & ;")
    result = run_bench(tmp_path / "run", str(rtl))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "compilation failed" in result.stderr


def test_bench_fails_on_missing_rtl(tmp_path):
    result = run_bench(tmp_path / "run", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# Flow script
# ----------------------------------------------------------------------------

def test_flow_script_is_executable():
    assert FLOW.is_file(), f"missing {FLOW}"
    assert os.access(FLOW, os.X_OK), f"{FLOW} is not executable"


def test_flow_script_fails_without_flow_home(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("FLOW_HOME", None)
    result = subprocess.run([str(FLOW)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
