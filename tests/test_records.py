# ==============================================================================
# test_records.py  Figures of the wide transfer and envelope records
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from seslog import records

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import envelope_record                                     # noqa: E402
import wide_record                                         # noqa: E402

IIN = np.logspace(-9, -5, 41)


def law(iin, alpha):
    return 100e-9 * (iin / 100e-9) ** alpha


# -----------------------------------------------------------------------------
#  Wide transfer
# -----------------------------------------------------------------------------

def test_law_error_known_answer():
    error = records.law_error_db(IIN, 2 * law(IIN, 0.5), 0.5)
    np.testing.assert_allclose(error, 20 * math.log10(2), atol=1e-9)


def test_law_error_dead_output():
    iout = law(IIN, 1.0)
    iout[:5] = 0.0
    error = records.law_error_db(IIN, iout, 1.0)
    assert np.all(np.isneginf(error[:5])) and np.all(np.abs(error[5:]) < 1e-9)


def test_law_error_garbled_input():
    with pytest.raises(ValueError):
        records.law_error_db(IIN, law(IIN, 1.0)[:-1], 1.0)
    with pytest.raises(ValueError):
        records.law_error_db(IIN, ["x"] * IIN.size, 1.0)


def test_error_at_interpolates_in_log():
    error = 2.0 * np.log10(IIN / 100e-9)
    values = records.error_at(IIN, error, [1e-9, 3e-9, 3e-6])
    np.testing.assert_allclose(values, 2.0 * np.log10(np.array([1e-9, 3e-9, 3e-6]) / 100e-9), atol=1e-9)


def test_error_at_outside_sweep():
    with pytest.raises(ValueError):
        records.error_at(IIN[5:], np.zeros(IIN.size - 5), [1e-9])


def test_band_range_known_edges():
    # 0.5 dB a decade below Ix and 2 dB a decade above: edges at 1 nA and 316 nA
    level = np.log10(IIN / 100e-9)
    error = np.where(level < 0, -0.5 * level, 2.0 * level)
    low, high, low_is_end, high_is_end = records.band_range(IIN, error)
    assert low == pytest.approx(1e-9, rel=1e-6) and low_is_end
    assert high == pytest.approx(10 ** -6.5, rel=1e-6) and not high_is_end


def test_band_range_none_at_centre():
    assert records.band_range(IIN, np.full(IIN.size, 1.5)) is None


def test_band_range_dead_end():
    error = np.zeros(IIN.size)
    error[-3:] = -np.inf
    low, high, _, high_is_end = records.band_range(IIN, error)
    assert not high_is_end and IIN[-4] <= high < IIN[-3]


# -----------------------------------------------------------------------------
#  Envelope
# -----------------------------------------------------------------------------

def test_ripple_mean_known_answer():
    assert records.ripple_mean(1.0, 0.1) == pytest.approx(1.0, abs=1e-12)
    assert records.ripple_mean(0.5, 0.1) == pytest.approx(1 - 0.5 * 0.5 / 4 * 0.01, abs=2e-6)


def envelope_step(scale=1.0, tau=0.0, alpha=0.5, level=100e-9):
    time = np.arange(0, 0.1 + 1e-12, 10e-6)
    source = level * (1 + 0.1 * np.sin(2 * math.pi * 2e3 * time))
    output = scale * law(source, alpha)
    if tau:
        output = output * (1 + 3 * np.exp(-time / tau))
    return time, source, output


def test_step_figures_on_the_law():
    time, source, output = envelope_step()
    figures = records.step_figures(time, source, output, 0.5, 0.0, 0.1, 100e-9, 0.1, 2e3, 10e-3)
    assert abs(figures["mean_error_db"]) < 1e-3
    assert abs(figures["ripple_db"]) < 1e-6 and abs(figures["drift_db"]) < 1e-3
    assert figures["settle_s"] == 0.0


def test_step_figures_factor_of_two():
    time, source, output = envelope_step(scale=2.0)
    figures = records.step_figures(time, source, output, 0.5, 0.0, 0.1, 100e-9, 0.1, 2e3, 10e-3)
    assert figures["mean_error_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert figures["settle_s"] is None


def test_step_figures_half_ripple():
    time, source, _ = envelope_step()
    output = law(source, 0.25)
    figures = records.step_figures(time, source, output, 0.5, 0.0, 0.1, 100e-9, 0.1, 2e3, 10e-3)
    assert figures["ripple_db"] == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_step_figures_settling():
    # 1 + 3 exp(-t/tau) falls to 1 dB at t = tau ln(3/(10**0.05 - 1))
    time, source, output = envelope_step(tau=1e-3)
    figures = records.step_figures(time, source, output, 0.5, 0.0, 0.1, 100e-9, 0.1, 2e3, 10e-3)
    assert figures["settle_s"] == pytest.approx(1e-3 * math.log(3 / (10 ** 0.05 - 1)), abs=20e-6)


def test_step_figures_dead_output():
    time, source, output = envelope_step(scale=0.0)
    figures = records.step_figures(time, source, output, 0.5, 0.0, 0.1, 100e-9, 0.1, 2e3, 10e-3)
    assert figures["mean_error_db"] == -math.inf and figures["settle_s"] is None


def test_step_figures_garbled_input():
    time, source, output = envelope_step()
    with pytest.raises(ValueError):
        records.step_figures(time, source, output[:-1], 0.5, 0.0, 0.1, 100e-9, 0.1, 2e3, 10e-3)
    with pytest.raises(ValueError):
        records.step_figures(time[::-1], source, output, 0.5, 0.0, 0.1, 100e-9, 0.1, 2e3, 10e-3)
    with pytest.raises(ValueError):
        records.step_figures(time, source, output, 0.5, 0.0, 0.2, 100e-9, 0.1, 2e3, 10e-3)


# -----------------------------------------------------------------------------
#  Record scripts
# -----------------------------------------------------------------------------

def write_wide(folder, scale=1.0):
    for code, alpha, _ in wide_record.ALPHAS:
        rows = [" iin iout"] + [f" {iin:.9e} {scale * law(iin, alpha):.9e}" for iin in IIN]
        (folder / f"wide_asel{code}.txt").write_text("\n".join(rows) + "\n")


def test_wide_figures_known_answer(tmp_path):
    write_wide(tmp_path, scale=2.0)
    rows = wide_record.figures(tmp_path)
    for code, _, _ in wide_record.ALPHAS:
        errors, band = rows[code]
        np.testing.assert_allclose(errors, 20 * math.log10(2), atol=1e-6)
        assert band is None


def test_wide_figures_missing_table(tmp_path):
    write_wide(tmp_path)
    (tmp_path / "wide_asel1.txt").unlink()
    with pytest.raises(ValueError):
        wide_record.figures(tmp_path)


def test_wide_table_marks_failures(tmp_path):
    table = tmp_path / "wide.rst"
    wide_record.write_table({}, [("tt", "signoff sim exited with 1")], "cmd", "today", table)
    text = table.read_text()
    assert "run failed" in text and "tt: signoff sim exited with 1" in text


def test_envelope_figures_short_record(tmp_path):
    path = tmp_path / "envelope_asel1.txt"
    time = np.arange(0, 0.5, 10e-6)
    rows = [" time source output"] + [f" {t:.9e} 1e-8 1e-8" for t in time]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        envelope_record.figures(path, 0.5)


def test_envelope_table_marks_dead_output(tmp_path):
    time, source, output = envelope_step(scale=0.0)
    row = records.step_figures(time, source, output, 0.5, 0.0, 0.1, 100e-9, 0.1, 2e3, 10e-3)
    assert envelope_record.missed(row)
    table = tmp_path / "envelope.rst"
    rows = [row] * len(envelope_record.LEVELS)
    envelope_record.write_table({1: rows}, [], "model", "today", "cmd", "today", table)
    text = table.read_text()
    assert "no output (missed)" in text and "not settled (missed)" in text


def test_failure_notes_lists_each_failed_run():
    notes = records.failure_notes(iter([("tt", "exit 1"), ("ff_hot", "no table")]))
    assert notes[-2:] == ["- tt: exit 1", "- ff_hot: no table"]
    assert "failed" in notes[1]


def test_failure_notes_empty_without_failures():
    assert records.failure_notes(iter([])) == []
