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


POWERUP_RAMPS = {"10u": (10e-6, 0.5e-6, 1221), "1m": (1e-3, 1e-6, 1601)}


def powerup_time(ramp):
    _, step, count = POWERUP_RAMPS[ramp]
    return np.arange(count) * step


def powerup_record(ramp, level, alpha):
    """Held until 130 us after a 10 us ramp, released at 0.9 ms on a 1 ms ramp."""
    time = powerup_time(ramp)
    ideal = 100e-9 * (WAKEUP_LEVELS[level] / 100e-9) ** alpha
    release = 130e-6 if ramp == "10u" else 900e-6
    return np.where(time < release, 0.0, ideal)


def powerup_supply(ramp):
    return 1.8 * np.minimum(powerup_time(ramp) / POWERUP_RAMPS[ramp][0], 1.0)


def powerup_porb(ramp):
    """Detector output, low until the supply reaches 1.3 V."""
    supply = powerup_supply(ramp)
    return np.where(supply >= 1.3, supply, 0.0)


def powerup_files(folder, value=None, ramp="10u", code=2, level="100n", porb=None):
    """Twelve power-up records on the ideal law; value and porb replace one of them."""
    for name in POWERUP_RAMPS:
        for index, alpha in ((1, 0.5), (2, 1.0)):
            for current in WAKEUP_LEVELS:
                record = powerup_record(name, current, alpha)
                detector = powerup_porb(name)
                if (name, index, current) == (ramp, code, level):
                    record = record if value is None else value
                    detector = detector if porb is None else porb
                write_table(folder / f"powerup_{name}_asel{index}_{current}.txt",
                            {"time": powerup_time(name), "iout": record,
                             "supply_v": powerup_supply(name), "porb": detector})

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


def test_powerup(tmp_path):
    powerup_files(tmp_path)
    found = figures(run_post(tmp_path, "powerup"))
    assert [name for name, _ in found] == (["overshoot_db"] * 12 + ["settle_us"] * 12
                                           + ["detector_release_v"] * 12)
    assert values(found, "overshoot_db") == [pytest.approx(0.0, abs=1e-9)] * 12
    assert values(found, "settle_us") == ([pytest.approx(119.5, abs=1e-6)] * 6
                                          + [pytest.approx(0.0, abs=1e-9)] * 6)
    assert values(found, "detector_release_v") == ([pytest.approx(1.35, abs=1e-6)] * 6
                                                   + [pytest.approx(1.3014, abs=1e-6)] * 6)


def test_powerup_detector_release_lands_on_its_case(tmp_path):
    # released at 1.53 V in the second case, after a chatter at 1.2 V
    supply = powerup_supply("10u")
    porb = np.where(supply >= 1.53, supply, 0.0)
    porb[(supply >= 1.2) & (supply < 1.3)] = 1.8
    powerup_files(tmp_path, code=1, level="100n", porb=porb)
    found = values(figures(run_post(tmp_path, "powerup")), "detector_release_v")
    expected = [1.35] * 6 + [1.3014] * 6
    expected[1] = 1.53
    assert found == [pytest.approx(value, abs=1e-6) for value in expected]


def test_powerup_burst_lands_on_its_case(tmp_path):
    # alpha 1 and 100 nA after the 10 us ramp: +3.52 dB until 150 us, then the law
    time = powerup_time("10u")
    value = powerup_record("10u", "100n", 1.0)
    value[(time >= 140e-6) & (time <= 150e-6)] = 150e-9
    powerup_files(tmp_path, value)
    # alpha 1/2 and 10 nA after the 1 ms ramp: 26 uA at 0.3 ms (+58.3 dB), 2 dB low until 1.05 ms
    time = powerup_time("1m")
    other = powerup_record("1m", "10n", 0.5)
    other[(time >= 300e-6) & (time < 310e-6)] = 26e-6
    other[(time >= 950e-6) & (time < 1.05e-3)] = 0.79 * 100e-9 * 0.1 ** 0.5
    write_table(tmp_path / "powerup_1m_asel1_10n.txt",
                {"time": time, "iout": other, "supply_v": powerup_supply("1m"),
                 "porb": powerup_porb("1m")})

    found = figures(run_post(tmp_path, "powerup"))
    peak = 20 * np.log10(26e-6 / (100e-9 * 0.1 ** 0.5))
    overshoot = [0.0] * 12
    overshoot[4] = 20 * np.log10(1.5)
    overshoot[6] = peak
    settle = [119.5] * 6 + [0.0] * 6
    settle[4] = 140.0
    settle[6] = 49.0
    assert values(found, "overshoot_db") == [pytest.approx(value, abs=1e-4) for value in overshoot]
    assert values(found, "settle_us") == [pytest.approx(value, abs=1e-6) for value in settle]


def test_powerup_other_cases(tmp_path):
    powerup_files(tmp_path)
    found = figures(run_post(tmp_path, "powerup", "--ramps", "1m", "--codes", "2",
                             "--levels", "1u", "10n"))
    assert len(found) == 6
    assert values(found, "settle_us") == [pytest.approx(0.0, abs=1e-9)] * 2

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


@pytest.mark.parametrize("early, passes", [(0.12e-9, True), (0.6e-9, False)])
def test_powerup_coupling_early_in_the_ramp(tmp_path, early, passes):
    # 10 nA at alpha 1: 1.2 % of the ideal passes the 5 % bound, 6 % does not
    time = powerup_time("10u")
    value = powerup_record("10u", "10n", 1.0)
    value[(time > 0) & (time < 1e-6)] = early
    powerup_files(tmp_path, value, level="10n")
    result = run_post(tmp_path, "powerup")
    if passes:
        assert len(figures(result)) == 36
    else:
        assert_fails(result)


def test_powerup_dead_output(tmp_path):
    powerup_files(tmp_path, np.zeros(powerup_time("10u").size))
    assert_fails(run_post(tmp_path, "powerup"))


def test_powerup_held_output(tmp_path):
    powerup_files(tmp_path, np.full(powerup_time("1m").size, 2e-12), ramp="1m", code=1)
    assert_fails(run_post(tmp_path, "powerup"))


def test_powerup_stuck_high(tmp_path):
    # released on time, but at twice the law, +6 dB
    powerup_files(tmp_path, 2 * powerup_record("10u", "1u", 0.5), code=1, level="1u")
    assert_fails(run_post(tmp_path, "powerup"))


def test_powerup_not_from_unpowered(tmp_path):
    powerup_files(tmp_path, np.full(powerup_time("1m").size, 100e-9), ramp="1m")
    assert_fails(run_post(tmp_path, "powerup"))


def test_powerup_missing_record(tmp_path):
    powerup_files(tmp_path)
    (tmp_path / "powerup_1m_asel2_1u.txt").unlink()
    assert_fails(run_post(tmp_path, "powerup"))


def test_powerup_garbled_line(tmp_path):
    powerup_files(tmp_path)
    path = tmp_path / "powerup_10u_asel1_10n.txt"
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e-", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_post(tmp_path, "powerup"))


def test_powerup_record_ends_in_the_ramp(tmp_path):
    powerup_files(tmp_path)
    write_table(tmp_path / "powerup_1m_asel1_100n.txt",
                {"time": powerup_time("1m")[:900], "iout": np.zeros(900),
                 "supply_v": powerup_supply("1m")[:900], "porb": powerup_porb("1m")[:900]})
    assert_fails(run_post(tmp_path, "powerup"))


@pytest.mark.parametrize("arguments", [["--ramps", "10us"], ["--ramps", "0u"],
                                       ["--codes", "3"], ["--levels", "100"]])
def test_powerup_bad_arguments(tmp_path, arguments):
    powerup_files(tmp_path)
    assert_fails(run_post(tmp_path, "powerup", *arguments))


def test_powerup_detector_never_held(tmp_path):
    powerup_files(tmp_path, ramp="1m", code=1, level="10n", porb=powerup_supply("1m"))
    assert_fails(run_post(tmp_path, "powerup"))


def test_powerup_detector_never_released(tmp_path):
    powerup_files(tmp_path, ramp="10u", code=2, level="1u",
                  porb=np.zeros(powerup_time("10u").size))
    assert_fails(run_post(tmp_path, "powerup"))


def test_powerup_detector_column_missing(tmp_path):
    powerup_files(tmp_path)
    edit(tmp_path / "powerup_1m_asel1_1u.txt", " porb ", " por ")
    assert_fails(run_post(tmp_path, "powerup"))

# -----------------------------------------------------------------------------
#  Supply step and loop gain
# -----------------------------------------------------------------------------

STEP_TIME = np.arange(6001) * 0.1e-6
REJECTION_FREQ = np.logspace(2, 6, 81)


def supply_files(folder, first=0.5, second=1.5, level=100e-9, supply_low=1.62):
    """Step down at 200 us and back at 400 us; first and second scale the output for 2 us."""
    supply = np.interp(STEP_TIME, [0, 200e-6, 201e-6, 400e-6, 401e-6, 600e-6],
                       [1.8, 1.8, supply_low, supply_low, 1.8, 1.8])
    iout = np.full(STEP_TIME.size, level)
    iout[2010:2030] *= first
    iout[4010:4030] *= second
    write_table(folder / "supply_step.txt", {"time": STEP_TIME, "iout": iout, "vmacro": supply})
    write_table(folder / "supply_rejection.txt",
                {"frequency": REJECTION_FREQ, "rejection": REJECTION_FREQ / 100})


def loop_gain(freq, dc_gain, first_pole, second_pole, sign=1.0):
    s = 2j * np.pi * freq
    return sign * dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


LOOP_CASES = {"10n": (1e4, 2.0, 30e3), "100n": (1e4, 2.0, 300e3), "1u": (1e4, 2.0, 3e6)}


def loop_files(folder, sign=1.0, skip=None):
    freq = np.logspace(0, 7, 141)
    for level, parameters in LOOP_CASES.items():
        if level == skip:
            continue
        gain = loop_gain(freq, *parameters, sign=sign)
        write_table(folder / f"loop_{level}.txt",
                    {"frequency": freq, "gain_re": gain.real, "gain_im": gain.imag})


def exact_loop(dc_gain, first_pole, second_pole):
    from scipy.optimize import brentq
    crossover = brentq(lambda f: abs(loop_gain(f, dc_gain, first_pole, second_pole)) - 1, 1, 1e8)
    phase = -np.degrees(np.arctan(crossover / first_pole) + np.arctan(crossover / second_pole))
    return crossover, 180 + phase


def test_supply(tmp_path):
    supply_files(tmp_path)
    found = figures(run_post(tmp_path, "supply"))
    assert values(found, "step_db") == [pytest.approx(20 * np.log10(0.5), abs=1e-6)]
    assert values(found, "rejection_1k_pct_per_v") == [pytest.approx(10, rel=1e-3)]
    assert values(found, "rejection_10k_pct_per_v") == [pytest.approx(100, rel=1e-3)]
    assert values(found, "rejection_100k_pct_per_v") == [pytest.approx(1000, rel=1e-3)]


def test_supply_larger_excursion_second(tmp_path):
    supply_files(tmp_path, first=1.2, second=2.5)
    found = figures(run_post(tmp_path, "supply"))
    assert values(found, "step_db") == [pytest.approx(20 * np.log10(2.5), abs=1e-6)]


def test_supply_step_up(tmp_path):
    supply_files(tmp_path, first=1.4, second=0.9, supply_low=1.98)
    found = figures(run_post(tmp_path, "supply"))
    assert values(found, "step_db") == [pytest.approx(20 * np.log10(1.4), abs=1e-6)]


@pytest.mark.parametrize("fault", ["dead output", "wrong level", "no step", "small step",
                                   "missing record", "garbled record", "short rejection sweep",
                                   "missing rejection"])
def test_supply_fails(tmp_path, fault):
    if fault == "dead output":
        supply_files(tmp_path, level=0.0)
    elif fault == "wrong level":
        supply_files(tmp_path, level=50e-9)
    elif fault == "no step":
        supply_files(tmp_path, supply_low=1.8)
    elif fault == "small step":
        supply_files(tmp_path, supply_low=1.7)
    else:
        supply_files(tmp_path)
    if fault == "missing record":
        (tmp_path / "supply_step.txt").unlink()
    elif fault == "garbled record":
        edit(tmp_path / "supply_step.txt", "e-07", "e-O7")
    elif fault == "short rejection sweep":
        write_table(tmp_path / "supply_rejection.txt",
                    {"frequency": REJECTION_FREQ[:40], "rejection": REJECTION_FREQ[:40] / 100})
    elif fault == "missing rejection":
        (tmp_path / "supply_rejection.txt").unlink()
    assert_fails(run_post(tmp_path, "supply"))


def test_loop(tmp_path):
    loop_files(tmp_path)
    found = figures(run_post(tmp_path, "loop"))
    crossovers = values(found, "crossover_hz")
    margins = values(found, "phase_margin_deg")
    assert len(crossovers) == len(margins) == 3
    for measured_crossover, measured_margin, parameters in zip(crossovers, margins, LOOP_CASES.values()):
        crossover, margin = exact_loop(*parameters)
        assert measured_crossover == pytest.approx(crossover, rel=0.01)
        assert measured_margin == pytest.approx(margin, abs=0.5)
    assert margins[0] < margins[1] < margins[2]


@pytest.mark.parametrize("fault", ["positive feedback", "missing level", "never crosses", "garbled"])
def test_loop_fails(tmp_path, fault):
    if fault == "positive feedback":
        loop_files(tmp_path, sign=-1.0)
    elif fault == "missing level":
        loop_files(tmp_path, skip="100n")
    else:
        loop_files(tmp_path)
    if fault == "never crosses":
        freq = np.logspace(0, 3, 61)
        gain = loop_gain(freq, *LOOP_CASES["1u"])
        write_table(tmp_path / "loop_1u.txt", {"frequency": freq, "gain_re": gain.real, "gain_im": gain.imag})
    elif fault == "garbled":
        edit(tmp_path / "loop_10n.txt", "e+0", "e+O")
    assert_fails(run_post(tmp_path, "loop"))
