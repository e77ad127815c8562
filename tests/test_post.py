# ==============================================================================
# test_post.py  Command-line tests of seslog.post
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from seslog.post import asel_changes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$")
IIN = np.logspace(-8, -6, 41)
FREQ = np.logspace(1, 7, 301)
TIME = np.arange(1001) * 0.1e-6


# -----------------------------------------------------------------------------
#  Helpers
# -----------------------------------------------------------------------------

def write_table(path, columns):
    """Write columns the way ngspice wrdata does with wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f" {value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def power_law(iin, exponent, intercept_db=0.0):
    return 100e-9 * 10 ** (intercept_db / 20) * (iin / 100e-9) ** exponent


def transfer_files(folder, iin=IIN):
    write_table(folder / "transfer_asel0.txt", {"iin": iin, "iout": power_law(iin, 0.25)})
    write_table(folder / "transfer_asel1.txt", {"iin": iin, "iout": power_law(iin, 0.47, 0.3)})
    write_table(folder / "transfer_asel2.txt", {"iin": iin, "iout": power_law(iin, 1.03)})


def ac_files(folder):
    for name, corner in [("ac_asel0.txt", 10e3), ("ac_asel1.txt", 30e3), ("ac_asel2.txt", 100e3)]:
        write_table(folder / name, {"frequency": FREQ,
                                    "magnitude": 2 / np.sqrt(1 + (FREQ / corner) ** 2)})


WAKEUP_LEVELS = {"10n": 10e-9, "100n": 100e-9, "1u": 1e-6}


def wakeup_record(level, alpha):
    ideal = 100e-9 * (WAKEUP_LEVELS[level] / 100e-9) ** alpha
    value = np.full(TIME.size, ideal)
    value[:100] = 0.0                # off until 10 us
    if level == "100n":
        value[400:421] = 1.5 * ideal  # last excursion ends at 42 us, +3.52 dB
    return value


def vc_record(level):
    vc = np.full(TIME.size, 1.3)
    vc[:100] = 1.8                   # at VDD until 10 us
    if level == "1u":
        vc[500:551] = 1.2            # last sample outside 5 mV at 55 us
    return vc


def wakeup_file(folder, value=None, code=1, level="100n", vc=None):
    """Nine wake-up records on the ideal law; value and vc replace one of them."""
    for index, alpha in enumerate((0.25, 0.5, 1.0)):
        for name in WAKEUP_LEVELS:
            record = wakeup_record(name, alpha)
            loop = vc_record(name)
            if (index, name) == (code, level):
                record = record if value is None else value
                loop = loop if vc is None else vc
            write_table(folder / f"wakeup_asel{index}_{name}.txt",
                        {"time": TIME, "iout": record, "vc": loop})


ASEL_TIME = np.arange(2801) * 1e-6
ASEL_CODES = [0, 1, 2, 0, 2, 1, 0]           # from 0, 400, 800, ... 2400 us
ASEL_LEVELS = {"10n": 10e-9, "100n": 100e-9, "1u": 1e-6}
ASEL_ALPHAS = (0.25, 0.5, 1.0, 1.0)


def asel_code(time=ASEL_TIME):
    return np.array([ASEL_CODES[min(int(round(t * 1e6)) // 400, 6)] for t in time])


def asel_law(level, code):
    return 100e-9 * (ASEL_LEVELS[level] / 100e-9) ** np.array([ASEL_ALPHAS[c] for c in code])


def asel_output(level, hold_us=100):
    """Output on the law, which after each change keeps the old value for hold_us."""
    code = asel_code()
    value = asel_law(level, code)
    for change in range(1, 7):
        start = 400 * change
        value[start:start + hold_us] = value[start - 1]
    return value


def asel_files(folder, level=None, value=None, code=None):
    """Three records on the law; value and code replace those of one level."""
    for name in ASEL_LEVELS:
        pins = asel_code() if code is None or name != level else code
        output = asel_output(name) if value is None or name != level else value
        asel1 = 1.8 * (pins // 2)
        asel0 = 1.8 * (pins % 2)
        write_table(folder / f"asel_{name}.txt",
                    {"time": ASEL_TIME, "iout": output, "a1": asel1, "a0": asel0,
                     "vdd": np.full(ASEL_TIME.size, 1.8)})


def run_post(folder, *arguments):
    # One BLAS thread each, because numpy otherwise starts one per core on import.
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "seslog.post", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = []
    for line in result.stdout.splitlines():
        assert FIGURE.match(line), line
        name, value = line.split("=")
        found.append((name.strip(), float(value)))
    return found


def values(found, name):
    return [value for key, value in found if key == name]


def assert_fails(result):
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines()), result.stdout
    assert result.stderr.strip()


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


# -----------------------------------------------------------------------------
#  Normal runs
# -----------------------------------------------------------------------------

def test_transfer(tmp_path):
    transfer_files(tmp_path)
    result = run_post(tmp_path, "transfer")
    found = figures(result)
    conformance = values(found, "conformance_db")
    assert len(conformance) == 41
    assert conformance[0] == pytest.approx(0.9, abs=1e-6)
    assert conformance[20] == pytest.approx(0.3, abs=1e-6)
    assert conformance[-1] == pytest.approx(-0.3, abs=1e-6)
    assert values(found, "exponent_error_pct") == pytest.approx([0.0, -6.0, 3.0], abs=1e-4)
    assert [name for name, _ in found][-3:] == ["exponent_error_pct"] * 3
    assert "alpha" in result.stderr and "1/2" in result.stderr


def test_transfer_numbers_have_four_digits(tmp_path):
    transfer_files(tmp_path)
    for line in run_post(tmp_path, "transfer").stdout.splitlines():
        mantissa = line.split("=")[1].strip().split("e")[0]
        assert len(re.sub(r"\D", "", mantissa)) >= 4, line


def test_transfer_other_names(tmp_path):
    names = ["dc0.txt", "dc1.txt", "dc2.txt"]
    for name, exponent in zip(names, [0.25, 0.5, 1.0]):
        write_table(tmp_path / name, {"i(vin)": IIN, "i(viout)": power_law(IIN, exponent)})
    found = figures(run_post(None, "transfer", "--dir", str(tmp_path), "--files", *names,
                             "--iin", "I(VIN)", "--iout", "i(viout)"))
    assert values(found, "exponent_error_pct") == pytest.approx([0.0, 0.0, 0.0], abs=1e-4)
    assert max(abs(value) for value in values(found, "conformance_db")) < 1e-6


def test_dir_option_overrides_environment(tmp_path):
    transfer_files(tmp_path)
    found = figures(run_post(tmp_path / "elsewhere", "transfer", "--dir", str(tmp_path)))
    assert len(found) == 44


def test_ac(tmp_path):
    ac_files(tmp_path)
    bandwidth = values(figures(run_post(tmp_path, "ac")), "bandwidth_hz")
    assert len(bandwidth) == 3
    for measured, corner in zip(bandwidth, [10e3, 30e3, 100e3]):
        exact = corner * np.sqrt((1 + (FREQ[0] / corner) ** 2) * 10 ** 0.3 - 1)
        assert measured == pytest.approx(corner, rel=0.005)
        assert measured == pytest.approx(exact, rel=5e-4)


def test_wakeup(tmp_path):
    wakeup_file(tmp_path)
    found = figures(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))
    assert values(found, "settle_us") == [pytest.approx(32.0, abs=1e-6)] * 3
    pulse = 20 * np.log10(1.5)
    expected = [0.0, pulse, 0.0] * 3
    assert values(found, "overshoot_db") == [pytest.approx(value, abs=1e-5) for value in expected]
    assert values(found, "loop_settle_us") == [pytest.approx(value, abs=1e-6)
                                               for value in [0.0, 0.0, 45.0] * 3]


def test_wakeup_loop_settle_after_output(tmp_path):
    vc = vc_record("10n")
    vc[800] = 1.31                   # 10 mV over at 80 us
    wakeup_file(tmp_path, code=2, level="10n", vc=vc)
    found = figures(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))
    assert values(found, "loop_settle_us")[6] == pytest.approx(70.0, abs=1e-6)
    assert values(found, "settle_us") == [pytest.approx(32.0, abs=1e-6)] * 3


def test_asel(tmp_path):
    value = asel_output("100n")
    value[810] = 150e-9              # alpha 1/2 to 1, law unchanged: +3.52 dB at 10 us
    asel_files(tmp_path, "100n", value)
    found = figures(run_post(tmp_path, "asel"))
    assert values(found, "excursion_db") == [pytest.approx(0.0, abs=1e-9)] * 7 + [
        pytest.approx(20 * np.log10(1.5), abs=1e-6)] + [pytest.approx(0.0, abs=1e-9)] * 10
    # held old value is outside 1 dB of the new one for 100 us, except at 100 nA
    assert values(found, "settle_us") == [pytest.approx(99.0, abs=1e-6)] * 6 + [
        0.0, 10.0, 0.0, 0.0, 0.0, 0.0] + [pytest.approx(99.0, abs=1e-6)] * 6
    assert "0.25 to 1" in run_post(tmp_path, "asel").stderr


def test_asel_excursion_below_and_above(tmp_path):
    value = asel_output("10n")
    low, high = asel_law("10n", [2])[0], asel_law("10n", [0])[0]
    value[1210] = low / 10 ** (4 / 20)   # alpha 1 to 1/4, rising: 4 dB under the band
    value[1220] = high * 10 ** (2 / 20)  # and 2 dB over it
    value[1610] = high * 10 ** (4 / 20)  # alpha 1/4 to 1, falling: 4 dB over the band
    value[1620] = low / 10 ** (2 / 20)   # and 2 dB under it
    asel_files(tmp_path, "10n", value)
    excursions = values(figures(run_post(tmp_path, "asel")), "excursion_db")
    assert excursions[2] == pytest.approx(4.0, abs=1e-6)
    assert excursions[3] == pytest.approx(4.0, abs=1e-6)
    assert excursions[:2] == [pytest.approx(0.0, abs=1e-9)] * 2


def test_asel_both_bits_one_change():
    time = np.arange(200) * 0.1e-6
    code = np.full(200, 1)
    code[50] = 3                     # ASEL1 rises 0.1 us before ASEL0 falls
    code[51:] = 2
    code[120:] = 0                   # a second change, 7 us later
    assert asel_changes(time, code) == [(50, 51, 1, 2), (120, 120, 2, 0)]


# -----------------------------------------------------------------------------
#  Failures
# -----------------------------------------------------------------------------

def broken_transfer(folder, fault):
    transfer_files(folder)
    asel1 = folder / "transfer_asel1.txt"
    if fault == "missing file":
        (folder / "transfer_asel2.txt").unlink()
    elif fault == "empty file":
        shutil.copy(CASES / "empty.txt", asel1)
    elif fault == "header only":
        shutil.copy(CASES / "header_only.txt", asel1)
    elif fault == "garbled line":
        edit(asel1, "e-08", "e-O8")
    elif fault == "short line":
        lines = asel1.read_text().splitlines()
        lines[10] = lines[10].split()[0]
        asel1.write_text("\n".join(lines) + "\n")
    elif fault == "missing column":
        edit(asel1, "iout", "iouts")
    elif fault == "nan":
        lines = asel1.read_text().splitlines()
        lines[15] = lines[15].split()[0] + " nan"
        asel1.write_text("\n".join(lines) + "\n")
    elif fault == "negative current":
        lines = asel1.read_text().splitlines()
        lines[30] = lines[30].split()[0] + " -1.0e-09"
        asel1.write_text("\n".join(lines) + "\n")
    elif fault == "too few points in fit range":
        iin = np.array([10e-9, 20e-9, 100e-9, 500e-9, 1e-6])
        write_table(folder / "transfer_asel2.txt", {"iin": iin, "iout": power_law(iin, 1.0)})
    elif fault == "sweep ends low":
        iin = np.logspace(-8, -6.5, 31)
        write_table(asel1, {"iin": iin, "iout": power_law(iin, 0.5)})
    elif fault == "sweep starts high":
        iin = np.logspace(-7.7, -6, 35)
        write_table(asel1, {"iin": iin, "iout": power_law(iin, 0.5)})
    elif fault == "iin decreasing":
        write_table(asel1, {"iin": IIN[::-1], "iout": power_law(IIN[::-1], 0.5)})


@pytest.mark.parametrize("fault", [
    "missing file", "empty file", "header only", "garbled line", "short line",
    "missing column", "nan", "negative current", "too few points in fit range",
    "sweep ends low", "sweep starts high", "iin decreasing",
])
def test_transfer_fails(tmp_path, fault):
    broken_transfer(tmp_path, fault)
    assert_fails(run_post(tmp_path, "transfer"))


def test_no_run_folder(tmp_path):
    transfer_files(tmp_path)
    assert_fails(run_post(None, "transfer"))
    assert_fails(run_post(tmp_path / "nowhere", "transfer"))


def test_ac_never_falls(tmp_path):
    ac_files(tmp_path)
    write_table(tmp_path / "ac_asel2.txt", {"frequency": FREQ, "magnitude": np.ones(FREQ.size)})
    assert_fails(run_post(tmp_path, "ac"))


def test_ac_frequency_not_increasing(tmp_path):
    ac_files(tmp_path)
    write_table(tmp_path / "ac_asel0.txt", {"frequency": FREQ[::-1], "magnitude": np.ones(FREQ.size)})
    assert_fails(run_post(tmp_path, "ac"))


def test_wakeup_not_settled(tmp_path):
    value = np.full(TIME.size, 100e-9)
    value[-20::2] = 130e-9
    wakeup_file(tmp_path, value)
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))


def test_wakeup_dead_output(tmp_path):
    wakeup_file(tmp_path, np.zeros(TIME.size))
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))


def test_wakeup_held_in_powerdown(tmp_path):
    wakeup_file(tmp_path, np.full(TIME.size, 2e-12))
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))


def test_wakeup_stuck_at_wrong_value(tmp_path):
    # settles cleanly, but 2.3 dB above Iw*(Iin/Ix)^alpha
    value = wakeup_record("1u", 1.0) * 1.3
    wakeup_file(tmp_path, value, code=2, level="1u")
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))


def test_wakeup_not_from_powerdown(tmp_path):
    value = np.full(TIME.size, 100e-9 * 0.1 ** 0.25)
    wakeup_file(tmp_path, value, code=0, level="10n")
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))


def test_wakeup_loop_never_left_powerdown(tmp_path):
    wakeup_file(tmp_path, code=0, level="1u", vc=np.full(TIME.size, 1.8))
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))


def test_wakeup_loop_not_settled(tmp_path):
    vc = vc_record("100n")
    vc[-20::2] = 1.33
    wakeup_file(tmp_path, vc=vc)
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))


def test_wakeup_loop_column_missing(tmp_path):
    wakeup_file(tmp_path)
    edit(tmp_path / "wakeup_asel1_1u.txt", " vc ", " vcs ")
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))


def test_wakeup_loop_garbled(tmp_path):
    wakeup_file(tmp_path)
    path = tmp_path / "wakeup_asel2_100n.txt"
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    lines[300] = " ".join(fields[:2] + ["1.3e+O0"])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))


def test_wakeup_missing_record(tmp_path):
    wakeup_file(tmp_path)
    (tmp_path / "wakeup_asel2_10n.txt").unlink()
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6"))


def test_wakeup_settle_level_not_recorded(tmp_path):
    wakeup_file(tmp_path)
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "10e-6", "--settle-level", "30n"))


def test_wakeup_start_outside_record(tmp_path):
    wakeup_file(tmp_path)
    assert_fails(run_post(tmp_path, "wakeup", "--t-start", "200e-6"))


def test_wakeup_needs_start(tmp_path):
    wakeup_file(tmp_path)
    assert_fails(run_post(tmp_path, "wakeup"))


def test_asel_dead_output(tmp_path):
    asel_files(tmp_path, "1u", np.zeros(ASEL_TIME.size))
    assert_fails(run_post(tmp_path, "asel"))


def test_asel_output_keeps_old_law(tmp_path):
    # the output settles on the law of the code before each change, as if the
    # decode were late by one change: every new final value misses the law
    code = asel_code()
    stale = np.concatenate([[code[0]] * 400, code[:-400]])
    asel_files(tmp_path, "10n", asel_law("10n", stale))
    assert_fails(run_post(tmp_path, "asel"))


def test_asel_swapped_pins(tmp_path):
    # ASEL1 and ASEL0 swapped: codes 1 and 2 trade places, so alpha 1/2 and 1 do
    code = asel_code()
    swapped = np.where(code == 1, 2, np.where(code == 2, 1, code))
    asel_files(tmp_path, "1u", code=swapped)
    assert_fails(run_post(tmp_path, "asel"))


def test_asel_change_missing(tmp_path):
    code = asel_code()
    code[2000:2400] = 2              # 1 to 0 and 2 to 1 never happen
    asel_files(tmp_path, "100n", code=code)
    assert_fails(run_post(tmp_path, "asel"))


def test_asel_not_settled(tmp_path):
    value = asel_output("1u")
    value[2390:2400:2] *= 1.3        # ringing in the final window
    asel_files(tmp_path, "1u", value)
    assert_fails(run_post(tmp_path, "asel"))


def test_asel_missing_file(tmp_path):
    asel_files(tmp_path)
    (tmp_path / "asel_100n.txt").unlink()
    assert_fails(run_post(tmp_path, "asel"))


def test_asel_garbled(tmp_path):
    asel_files(tmp_path)
    edit(tmp_path / "asel_10n.txt", "e-08", "e-O8")
    assert_fails(run_post(tmp_path, "asel"))


def test_asel_pin_column_missing(tmp_path):
    asel_files(tmp_path)
    edit(tmp_path / "asel_1u.txt", " a0 ", " b0 ")
    assert_fails(run_post(tmp_path, "asel"))


def test_unknown_bench(tmp_path):
    assert_fails(run_post(tmp_path, "noise"))
