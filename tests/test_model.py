# ==============================================================================
# test_model.py  Model fit, OSDI model and model bench
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from model import fit, run_model

ROOT = Path(__file__).resolve().parent.parent
UT = 0.025865
VDD = 1.8

KNOWN = {"k0": 1.11, "k1": 0.062, "k2": 0.0135, "m": 2.87, "islice": 50.8e-9,
         "ratio_x": 1.0084, "ratio_w": 1.0084, "tail_ratio": 1.0, "ratio_in": 0.9996,
         "ratio_out": 1.0005, "vpin": 0.945, "npin": 2.21, "cin": 0.456e-12}
OFFSET = (0.2e-3, -3.5e-3)          # V at VC = VC_MID, V per V of VC
OFF_CURRENT = (0.05e-9, -0.2e-9)    # A at VC = VC_MID, A per V of VC
VC_MID = 1.26                       # V, VC at Iout = Iw
VC_SLOPE = -0.06                    # V per neper of Iout


# -----------------------------------------------------------------------------
#  Synthetic block benches
# -----------------------------------------------------------------------------

def write_table(path, columns):
    """Write columns the way ngspice wrdata does with wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([np.broadcast_to(np.asarray(columns[name], float), np.shape(columns[names[-1]]))
                            for name in names])
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f" {value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def offset_at(vc):
    return OFFSET[0] + OFFSET[1] * (vc - VC_MID)


def off_current_at(vc):
    return OFF_CURRENT[0] + OFF_CURRENT[1] * (vc - VC_MID)


def write_blocks(folder, p=KNOWN):
    current = 10.0 ** np.arange(-8.1, -5.9 + 1e-9, 0.025)
    level = np.log(current / 100e-9)
    source = 0.93 + UT * fit.slope_integral(level, p["k0"], p["k1"], p["k2"])
    write_table(folder / "pair.txt", {"current": current, "source": source, "thermal": np.full(level.size, UT)})

    write_table(folder / "mirrors_bias.txt", {"ix": [p["ratio_x"] * 100e-9], "iw": [p["ratio_w"] * 100e-9],
                                             "unit_log": [49.3e-9 * p["tail_ratio"]], "unit_antilog": [49.3e-9]})
    write_table(folder / "mirrors_input.txt", {"input": current, "copy": p["ratio_in"] * current,
                                              "drop": p["vpin"] + p["npin"] * UT * level})
    write_table(folder / "mirrors_pin.txt", {"frequency": [1e4], "susceptance": [2 * math.pi * 1e4 * p["cin"]]})

    iw = p["ratio_w"] * 100e-9
    control = np.arange(VDD - 0.15, VDD - 1.0 - 1e-9, -0.0025)
    x = (control - VC_MID) / VC_SLOPE
    output = iw * np.exp(x)
    write_table(folder / "mirrors_output.txt", {"control": control, "feedback": output / p["ratio_out"],
                                               "output": output})

    vdiff = np.arange(-0.12, 0.12 + 1e-9, 0.002)
    drains = np.arange(VDD - 0.15, VDD - 0.95 - 1e-9, -0.025)
    for count in fit.SLICE_COUNTS:
        sweep, sunk, drain = [], [], []
        for vc in drains:
            sweep.append(vdiff)
            sunk.append(count * p["islice"] * np.tanh((vdiff - offset_at(vc)) / (2 * p["m"] * UT))
                        + (4 - count) * off_current_at(vc))
            drain.append(np.full(vdiff.size, vc))
        write_table(folder / f"slice_on{count}.txt",
                    {"v-sweep": np.concatenate(sweep), "sunk": np.concatenate(sunk),
                     "thermal": np.full(vdiff.size * drains.size, UT), "drain_v": np.concatenate(drain)})


@pytest.fixture
def blocks(tmp_path):
    write_blocks(tmp_path)
    return tmp_path


# -----------------------------------------------------------------------------
#  Fit
# -----------------------------------------------------------------------------

def test_fit_recovers_known_parameters(blocks):
    parameters, quality = fit.fit_blocks(fit.read_blocks(blocks))
    for name in ("k0", "k1", "k2", "m", "islice", "ratio_x", "ratio_w", "tail_ratio", "ratio_in",
                 "ratio_out", "vpin", "npin", "cin"):
        assert parameters[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-9 * abs(KNOWN[name])), name
    assert parameters["ut"] == pytest.approx(UT)
    assert quality["pair_residual_mv"] < 1e-6


def test_fit_maps_offset_and_off_current_onto_x(blocks):
    parameters, _ = fit.fit_blocks(fit.read_blocks(blocks))
    for x in (-2.3, 0.0, 1.0, 2.3):
        vc = VC_MID + VC_SLOPE * x
        offset = sum(parameters["offset" + suffix] * x**power
                     for power, suffix in enumerate(("", "_slope", "_curve", "_cube")))
        off_current = sum(parameters["off_current" + suffix] * x**power
                          for power, suffix in enumerate(("", "_slope", "_curve", "_cube")))
        assert offset == pytest.approx(offset_at(vc), abs=2e-6)
        assert off_current == pytest.approx(off_current_at(vc), abs=2e-12)


def test_fit_tells_twice_the_slope_factor(tmp_path):
    write_blocks(tmp_path, dict(KNOWN, m=2 * KNOWN["m"]))
    parameters, _ = fit.fit_blocks(fit.read_blocks(tmp_path))
    assert parameters["m"] == pytest.approx(2 * KNOWN["m"], rel=1e-4)
    assert parameters["m"] != pytest.approx(KNOWN["m"], rel=0.1)


@pytest.mark.parametrize("name", ["pair.txt", "slice_on2.txt", "mirrors_output.txt"])
def test_fit_fails_on_missing_output(blocks, name):
    (blocks / name).unlink()
    with pytest.raises(ValueError, match=name):
        fit.fit_blocks(fit.read_blocks(blocks))


@pytest.mark.parametrize("name", ["pair.txt", "slice_on4.txt", "mirrors_bias.txt"])
def test_fit_fails_on_garbled_output(blocks, name):
    path = blocks / name
    lines = path.read_text().splitlines()
    row = max(1, len(lines) // 2)
    lines[row] = lines[row].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=name):
        fit.fit_blocks(fit.read_blocks(blocks))


def test_fit_fails_on_short_pair_sweep(blocks):
    path = blocks / "pair.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(fit.FitError, match="pair current spans"):
        fit.fit_blocks(fit.read_blocks(blocks))


def test_fit_fails_on_flat_slice(blocks):
    path = blocks / "slice_on4.txt"
    table = fit.read_table(path, ["v-sweep", "sunk", "thermal", "drain_v"])
    table["sunk"] = np.full(table["sunk"].size, 1e-9)
    write_table(path, table)
    with pytest.raises(fit.FitError, match="crosses zero"):
        fit.fit_blocks(fit.read_blocks(blocks))


# -----------------------------------------------------------------------------
#  OSDI model against the closed form
# -----------------------------------------------------------------------------

def closed_form(iin, p):
    """2*tanh(f(Iin)/2m) = 4*tanh(f(Iout)/2m), solved for Iout."""
    target = 2 * p["m"] * math.atanh(2 * math.tanh(fit.slope_integral(math.log(iin / 100e-9), p["k0"], p["k1"],
                                                                       p["k2"]) / (2 * p["m"])) / 4)
    level = brentq(lambda value: fit.slope_integral(value, p["k0"], p["k1"], p["k2"]) - target, -10, 10, xtol=1e-14)
    return 100e-9 * math.exp(level)


def test_osdi_model_alpha_half_matches_closed_form(tmp_path):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice must be on PATH")
    osdi = run_model.compile_model(run_model.SOURCE, tmp_path / "seslog_model.osdi")
    p = {"k0": 1.1, "k1": 0.07, "k2": 0.012, "m": 2.8}
    inputs = (10e-9, 100e-9, 1e-6)
    lines = ["* model test", ".control", f"pre_osdi {osdi}", ".endc",
             f".model dut seslog_model k0={p['k0']} k1={p['k1']} k2={p['k2']} m={p['m']} gleak=1e-15",
             f"vdd vdd 0 {VDD}", "iin iin 0 10n", "riref iref 0 1G", f"ven en 0 {VDD}", "va1 a1 0 0",
             f"va0 a0 0 {VDD}", "ndut vdd 0 iin iref iout en a1 a0 dut", "vload iout 0 0.6",
             ".control", "set num_threads=1"]
    for index, value in enumerate(inputs):
        lines += [f"alter iin dc = {value}", "op", f"echo \"point{index} $&i(vload) $&v(iin)\""]
    lines += [".endc", ".end"]
    deck = tmp_path / "model_test.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("point"):
            values[int(fields[0][5:])] = (float(fields[1]), float(fields[2]))
    assert sorted(values) == [0, 1, 2], result.stdout
    for index, value in enumerate(inputs):
        output, pin = values[index]
        seen = value - 1e-15 * (VDD - pin)
        assert output == pytest.approx(closed_form(seen, p), rel=1e-5), value


def test_closed_form_of_fit_agrees_with_tanh_equation():
    p = {"k0": 1.1, "k1": 0.07, "k2": 0.012, "m": 2.8, "ut": UT}
    for value in (10e-9, 100e-9, 1e-6):
        assert fit.solve_output(value, 2, p) == pytest.approx(closed_form(value, p), rel=1e-8)


# -----------------------------------------------------------------------------
#  Bench command
# -----------------------------------------------------------------------------

def test_command_fails_without_signoff_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "model/run_model.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert "error_db" not in result.stdout
