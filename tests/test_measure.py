# ==============================================================================
# test_measure.py  Unit tests of seslog.measure
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from seslog import measure

CASES = Path(__file__).resolve().parent / "cases" / "measure"
IIN = np.logspace(-8, -6, 41)


def power_law(iin, exponent, intercept_db=0.0):
    return 100e-9 * 10 ** (intercept_db / 20) * (iin / 100e-9) ** exponent


# -----------------------------------------------------------------------------
#  read_table
# -----------------------------------------------------------------------------

def test_read_table_values():
    table = measure.read_table(CASES / "table.txt", ["iin", "iout"])
    assert list(table) == ["iin", "iout"]
    assert table["iin"].dtype == float
    np.testing.assert_array_equal(table["iin"], [1e-8, 1e-7, 1e-6])
    np.testing.assert_array_equal(table["iout"], [3.162277660e-08, 1e-7, 3.162277660e-07])


def test_read_table_ignores_case():
    table = measure.read_table(CASES / "table.txt", ["IIN"])
    np.testing.assert_array_equal(table["IIN"], [1e-8, 1e-7, 1e-6])


def test_read_table_ngspice_names():
    table = measure.read_table(CASES / "ngspice_names.txt", ["time", "v(xdut.vc)", "i(viout)"])
    np.testing.assert_array_equal(table["time"], [0.0, 1e-6])
    np.testing.assert_array_equal(table["v(xdut.vc)"], [1.2, 1.25])
    np.testing.assert_array_equal(table["i(viout)"], [1e-7, 1.1e-7])


def test_read_table_repeated_frequency_scale():
    table = measure.read_table(CASES / "ac_scale_repeated.txt", ["frequency", "magnitude"])
    np.testing.assert_array_equal(table["frequency"], [10.0, 100.0])
    np.testing.assert_array_equal(table["magnitude"], [1.0, 0.9])


def test_read_table_complex_vector_fails():
    assert measure.read_table(CASES / "complex_vector.txt", ["frequency"])["frequency"].size == 2
    with pytest.raises(ValueError, match="complex"):
        measure.read_table(CASES / "complex_vector.txt", ["i(viout)"])


@pytest.mark.parametrize("name, message", [
    ("does_not_exist.txt", "not found"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "column names"),
    ("garbled.txt", "line 3"),
    ("short_row.txt", "line 4"),
    ("missing_column.txt", "no column 'iout'"),
    ("nan_value.txt", "non-finite"),
    ("inf_value.txt", "non-finite"),
])
def test_read_table_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_table(CASES / name, ["iin", "iout"])


def test_read_table_nan_in_other_column_fails():
    with pytest.raises(ValueError, match="non-finite"):
        measure.read_table(CASES / "nan_value.txt", ["iin"])


# -----------------------------------------------------------------------------
#  ideal_output and conformance_db
# -----------------------------------------------------------------------------

def test_ideal_output_points():
    assert measure.ideal_output([1e-6], 0.25)[0] == pytest.approx(1.7782794100e-7, rel=1e-9)
    assert measure.ideal_output([400e-9], 0.5)[0] == pytest.approx(200e-9, rel=1e-12)
    assert measure.ideal_output([10e-9], 1.0)[0] == pytest.approx(10e-9, rel=1e-12)
    assert measure.ideal_output([100e-9], 1.0, ix=50e-9, iw=200e-9)[0] == pytest.approx(400e-9, rel=1e-12)


def test_conformance_nominal_is_zero():
    assert np.max(np.abs(measure.conformance_db(IIN, power_law(IIN, 0.5), 0.5))) < 1e-9


def test_conformance_off_nominal():
    # 0.3 dB + 20*(0.47 - 0.5)*log10(Iin/100 nA): +0.9 dB at 10 nA, -0.3 dB at 1 uA
    error = measure.conformance_db(IIN, power_law(IIN, 0.47, 0.3), 0.5)
    assert error.size == 41
    assert error[0] == pytest.approx(0.9, abs=1e-9)
    assert error[20] == pytest.approx(0.3, abs=1e-9)
    assert error[-1] == pytest.approx(-0.3, abs=1e-9)
    assert measure.worst(error) == pytest.approx(0.9, abs=1e-9)


def test_conformance_factor_two():
    error = measure.conformance_db([50e-9], [2 * 100e-9 * 0.5 ** 0.25], 0.25)
    assert error[0] == pytest.approx(6.0205999, abs=1e-6)


@pytest.mark.parametrize("iin, iout", [
    ([1e-8, 2e-8], [1e-8]),
    ([1e-8, np.nan], [1e-8, 1e-8]),
    ([1e-8, 2e-8], [1e-8, np.inf]),
    ([1e-8, 0.0], [1e-8, 1e-8]),
    ([1e-8, 2e-8], [1e-8, -1e-8]),
    ([], []),
])
def test_conformance_bad_input(iin, iout):
    with pytest.raises(ValueError):
        measure.conformance_db(iin, iout, 0.5)


# -----------------------------------------------------------------------------
#  fit_exponent and exponent_error_pct
# -----------------------------------------------------------------------------

def test_fit_nominal():
    assert measure.fit_exponent(IIN, power_law(IIN, 0.5)) == pytest.approx(0.5, abs=1e-12)


def test_exponent_error_off_nominal():
    # 100*(0.47/0.5 - 1) = -6.0 %
    iout = power_law(IIN, 0.47, 0.3)
    assert measure.fit_exponent(IIN, iout) == pytest.approx(0.47, abs=1e-12)
    assert measure.exponent_error_pct(IIN, iout, 0.5) == pytest.approx(-6.0, abs=0.01)
    assert measure.exponent_error_pct(IIN, power_law(IIN, 1.03), 1.0) == pytest.approx(3.0, abs=0.01)


def test_fit_range_ends_are_inclusive():
    iin = np.array([10e-9, 30e-9, 100e-9, 300e-9, 1e-6])
    iout = power_law(iin, 0.5)
    iout[[0, -1]] = 1e-3
    assert measure.fit_exponent(iin, iout) == pytest.approx(0.5, abs=1e-12)

    iin[1] *= 1 - 1e-12
    iin[3] *= 1 + 1e-12
    assert measure.fit_exponent(iin, iout) == pytest.approx(0.5, abs=1e-9)

    iin[1] = 30e-9 * (1 - 1e-6)
    with pytest.raises(ValueError, match="needs at least 3"):
        measure.fit_exponent(iin, iout)


def test_fit_custom_range():
    iout = np.where(IIN < 100e-9, power_law(IIN, 0.5), power_law(IIN, 0.7))
    assert measure.fit_exponent(IIN, iout, low=100e-9, high=1e-6) == pytest.approx(0.7, abs=1e-12)
    assert measure.fit_exponent(IIN, iout, low=10e-9, high=100e-9) == pytest.approx(0.5, abs=1e-12)


def test_fit_too_few_points():
    with pytest.raises(ValueError, match="only 2 of 41"):
        measure.fit_exponent(IIN, power_law(IIN, 0.5), low=100e-9, high=120e-9)
    iin = np.array([10e-9, 20e-9, 100e-9, 500e-9, 1e-6])
    with pytest.raises(ValueError, match="only 1 of 5"):
        measure.fit_exponent(iin, power_law(iin, 0.5))


@pytest.mark.parametrize("iin, iout", [
    (IIN, power_law(IIN, 0.5)[:-1]),
    (np.where(IIN == IIN[20], np.nan, IIN), power_law(IIN, 0.5)),
    (IIN, np.where(IIN == IIN[20], -1e-9, power_law(IIN, 0.5))),
    (IIN, np.where(IIN == IIN[20], 0.0, power_law(IIN, 0.5))),
    (np.full(5, 100e-9), np.full(5, 100e-9)),
])
def test_fit_bad_input(iin, iout):
    with pytest.raises(ValueError):
        measure.fit_exponent(iin, iout)


def test_exponent_error_zero_alpha():
    with pytest.raises(ValueError, match="zero"):
        measure.exponent_error_pct(IIN, power_law(IIN, 0.5), 0.0)


# -----------------------------------------------------------------------------
#  worst
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([0.8, -0.3, 0.1], 0.8),
    ([-0.8, 0.3, 0.1], -0.8),
    ([0.3, -0.8, 0.1], -0.8),
    ([-0.3, 0.8, -0.1], 0.8),
    ([0.5, -0.5], 0.5),
    ([-0.5, 0.5], -0.5),
    ([-2.0], -2.0),
])
def test_worst(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [np.inf]])
def test_worst_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# -----------------------------------------------------------------------------
#  bandwidth_hz
# -----------------------------------------------------------------------------

def first_order(freq, corner):
    return 1 / np.sqrt(1 + (freq / corner) ** 2)


def test_bandwidth_first_order():
    freq = np.logspace(1, 7, 301)
    corner = 30e3
    # |H(f)|^2 = |H(f0)|^2 / 10^0.3 solved for f
    exact = corner * math.sqrt((1 + (freq[0] / corner) ** 2) * 10 ** 0.3 - 1)
    bandwidth = measure.bandwidth_hz(freq, first_order(freq, corner))
    assert bandwidth == pytest.approx(30e3, rel=0.005)
    assert bandwidth == pytest.approx(exact, rel=5e-4)
    assert measure.bandwidth_hz(freq, 7 * first_order(freq, corner)) == pytest.approx(bandwidth, rel=1e-12)


def test_bandwidth_interpolates_in_log_frequency():
    # flat to 1 kHz, then 20 or 40 dB per decade: exact on log-log segments
    freq = np.logspace(1, 6, 51)
    slope20 = np.where(freq <= 1e3, 1.0, 1e3 / freq)
    slope40 = np.where(freq <= 1e3, 1.0, (1e3 / freq) ** 2)
    assert measure.bandwidth_hz(freq, slope20) == pytest.approx(1e3 * 10 ** (3 / 20), rel=1e-9)
    assert measure.bandwidth_hz(freq, slope40) == pytest.approx(1e3 * 10 ** (3 / 40), rel=1e-9)


def test_bandwidth_reference():
    freq = np.logspace(1, 6, 51)
    magnitude = np.where(freq <= 1e3, 1.0, 1e3 / freq)
    expected = 1e3 * 10 ** (3 / 20) / 1.2
    assert measure.bandwidth_hz(freq, magnitude, reference=1.2) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError, match="already"):
        measure.bandwidth_hz(freq, magnitude, reference=1.5)


def test_bandwidth_never_falls():
    freq = np.logspace(1, 5, 81)
    with pytest.raises(ValueError, match="never falls"):
        measure.bandwidth_hz(freq, first_order(freq, 1e6))


@pytest.mark.parametrize("freq, magnitude", [
    ([10.0, 100.0, 100.0, 1e3], [1.0, 0.9, 0.5, 0.1]),
    ([10.0, 1e3, 100.0, 1e4], [1.0, 0.9, 0.5, 0.1]),
    ([0.0, 100.0, 1e3], [1.0, 0.5, 0.1]),
    ([10.0, 100.0, 1e3], [1.0, 0.0, 0.1]),
    ([10.0, 100.0, 1e3], [1.0, np.nan, 0.1]),
    ([10.0, 100.0, 1e3], [1.0, 0.5]),
    ([10.0], [1.0]),
])
def test_bandwidth_bad_input(freq, magnitude):
    with pytest.raises(ValueError):
        measure.bandwidth_hz(freq, magnitude)


# -----------------------------------------------------------------------------
#  settle_time
# -----------------------------------------------------------------------------

STEP = 0.1e-6
TIME = np.arange(1001) * STEP        # 0 to 100 us


def wake_step():
    value = np.full(TIME.size, 100e-9)
    value[:100] = 0.0                # off until 10 us
    return value


def test_settle_step_with_pulse():
    value = wake_step()
    value[400:421] = 150e-9          # +3.5 dB from 40 us to 42 us
    assert measure.settle_time(TIME, value, 10e-6) == pytest.approx(32e-6, rel=1e-9)


def test_settle_band_is_in_db():
    # 112 nA is +0.98 dB (inside), 89 nA is -1.01 dB (outside)
    value = wake_step()
    value[550] = 89e-9
    value[600] = 112e-9
    assert measure.settle_time(TIME, value, 10e-6) == pytest.approx(45e-6, rel=1e-9)


def test_settle_non_positive_is_outside():
    value = wake_step()
    value[700] = -1e-9
    assert measure.settle_time(TIME, value, 10e-6) == pytest.approx(60e-6, rel=1e-9)
    value[750] = 0.0
    assert measure.settle_time(TIME, value, 10e-6) == pytest.approx(65e-6, rel=1e-9)


def test_settle_exponential():
    # 1 - exp(-t/tau) stays below 10^(-1/20) until t = -tau*ln(1 - 10^(-1/20))
    step = 0.01e-6
    time = np.arange(20001) * step
    start = 10e-6
    tau = 5e-6
    value = np.where(time < start, 0.0, 100e-9 * (1 - np.exp(-(time - start) / tau)))
    expected = -tau * math.log(1 - 10 ** (-1 / 20))
    assert expected == pytest.approx(11.0936e-6, rel=1e-4)
    settle = measure.settle_time(time, value, start)
    assert expected - step <= settle <= expected


def test_settle_at_once():
    # settle_time alone reads a record that never woke as settled at once, so
    # the wake-up check must reject it
    value = np.full(TIME.size, 100e-9)
    assert measure.settle_time(TIME, value, 50e-6) == 0.0
    assert measure.settle_time(TIME, value, 50e-6, final=105e-9) == 0.0
    with pytest.raises(ValueError, match="before the wake-up"):
        measure.check_wakeup(TIME, value, 50e-6, 100e-9)


def test_settle_ignores_samples_before_start():
    value = wake_step()
    value[400:421] = 150e-9
    assert measure.settle_time(TIME, value, 50e-6) == 0.0


def test_settle_tolerance():
    value = wake_step()
    value[500] = 115e-9              # +1.21 dB
    assert measure.settle_time(TIME, value, 10e-6) == pytest.approx(40e-6, rel=1e-9)
    assert measure.settle_time(TIME, value, 10e-6, tolerance_db=2.0) == pytest.approx(0.0, abs=1e-15)


def test_settle_not_settled_at_end():
    value = wake_step()
    value[-20::2] = 130e-9
    value[-19::2] = 70e-9
    with pytest.raises(ValueError, match="not settled"):
        measure.settle_time(TIME, value, 10e-6)
    with pytest.raises(ValueError, match="not settled"):
        measure.settle_time(TIME, wake_step(), 10e-6, final=120e-9)


@pytest.mark.parametrize("time, value, start, final", [
    (TIME, np.zeros(TIME.size), 10e-6, None),
    (TIME, wake_step(), 10e-6, -1e-7),
    (TIME, wake_step(), -1e-6, None),
    (TIME, wake_step(), 101e-6, None),
    (TIME[::-1], wake_step(), 10e-6, None),
    (TIME, wake_step()[:-1], 10e-6, None),
    (TIME, np.where(TIME == TIME[300], np.nan, wake_step()), 10e-6, None),
])
def test_settle_bad_input(time, value, start, final):
    with pytest.raises(ValueError):
        measure.settle_time(time, value, start, final=final)


# -----------------------------------------------------------------------------
#  check_wakeup and overshoot_db
# -----------------------------------------------------------------------------

def test_wakeup_check_passes_good_record():
    value = wake_step()
    value[400:421] = 150e-9
    measure.check_wakeup(TIME, value, 10e-6, 100e-9)
    measure.check_wakeup(TIME, value * 1.12, 10e-6, 100e-9)      # +0.98 dB


def test_wakeup_check_dead_output():
    with pytest.raises(ValueError, match="not positive"):
        measure.check_wakeup(TIME, np.zeros(TIME.size), 10e-6, 100e-9)
    leak = np.full(TIME.size, 3e-12)
    with pytest.raises(ValueError, match="from the ideal"):
        measure.check_wakeup(TIME, leak, 10e-6, 100e-9)


def test_wakeup_check_wrong_value():
    # 1.13 is +1.06 dB, 0.88 is -1.11 dB: both outside 1 dB
    for scale in (1.13, 0.88, 2.0, 0.5):
        with pytest.raises(ValueError, match="from the ideal"):
            measure.check_wakeup(TIME, wake_step() * scale, 10e-6, 100e-9)


def test_wakeup_check_not_from_powerdown():
    value = wake_step()
    value[50] = 2e-9                 # 2 % of the ideal before EN
    with pytest.raises(ValueError, match="before the wake-up"):
        measure.check_wakeup(TIME, value, 10e-6, 100e-9)
    measure.check_wakeup(TIME, value, 10e-6, 100e-9, off_fraction=0.05)
    with pytest.raises(ValueError, match="no sample before"):
        measure.check_wakeup(TIME, wake_step(), 0.0, 100e-9)


def test_powerup_check():
    time = np.arange(1221) * 0.5e-6
    value = np.where(time < 130e-6, 0.0, 100e-9)
    measure.check_powerup(time, value, 10e-6, 100e-9)
    measure.check_powerup(time, value * 0.9, 10e-6, 100e-9)      # -0.92 dB
    with pytest.raises(ValueError, match="from the ideal"):
        measure.check_powerup(time, value * 0.88, 10e-6, 100e-9)
    with pytest.raises(ValueError, match="from the ideal"):
        measure.check_powerup(time, value * 2, 10e-6, 100e-9)
    with pytest.raises(ValueError, match="not positive"):
        measure.check_powerup(time, np.zeros(time.size), 10e-6, 100e-9)


def test_powerup_check_not_unpowered():
    time = np.arange(1221) * 0.5e-6
    with pytest.raises(ValueError, match="supply ramp"):
        measure.check_powerup(time, np.full(time.size, 100e-9), 10e-6, 100e-9)
    with pytest.raises(ValueError, match="no sample before"):
        measure.check_powerup(time[2:], np.full(time.size - 2, 100e-9), 10e-6, 100e-9)
    with pytest.raises(ValueError, match="not positive"):
        measure.check_powerup(time, np.full(time.size, 100e-9), 0.0, 100e-9)


def test_overshoot_known_peak():
    value = wake_step()
    value[400:421] = 150e-9
    assert measure.overshoot_db(TIME, value, 10e-6) == pytest.approx(20 * math.log10(1.5), rel=1e-12)
    value[200] = 1.4e-6              # 14 times the final value, +22.9 dB
    assert measure.overshoot_db(TIME, value, 10e-6) == pytest.approx(20 * math.log10(14), rel=1e-12)
    assert measure.overshoot_db(TIME, value, 30e-6) == pytest.approx(20 * math.log10(1.5), rel=1e-12)


def test_overshoot_monotonic_rise_is_zero_or_less():
    step = 0.01e-6
    time = np.arange(20001) * step
    value = np.where(time < 10e-6, 0.0, 100e-9 * (1 - np.exp(-(time - 10e-6) / 5e-6)))
    assert -0.01 < measure.overshoot_db(time, value, 10e-6) <= 0.0


def test_overshoot_bad_input():
    with pytest.raises(ValueError):
        measure.overshoot_db(TIME, np.zeros(TIME.size), 10e-6)
    with pytest.raises(ValueError):
        measure.overshoot_db(TIME, wake_step(), 200e-6)
    with pytest.raises(ValueError):
        measure.overshoot_db(TIME[::-1], wake_step(), 10e-6)


def test_settle_bad_tolerance():
    with pytest.raises(ValueError):
        measure.settle_time(TIME, wake_step(), 10e-6, tolerance_db=0.0)


# -----------------------------------------------------------------------------
#  band_settle_time and check_moved
# -----------------------------------------------------------------------------

def vc_step():
    value = np.full(TIME.size, 1.3)
    value[:100] = 1.8                # held at VDD until 10 us
    return value


def test_band_settle_known_excursion():
    value = vc_step()
    value[300:351] = 1.2             # 100 mV under from 30 us to 35 us
    assert measure.band_settle_time(TIME, value, 10e-6, 5e-3) == pytest.approx(25e-6, rel=1e-9)


def test_band_settle_takes_the_last_excursion_in_either_order():
    large_first = vc_step()
    large_first[300] = 1.0
    large_first[600] = 1.306         # 6 mV over, outside
    small_first = vc_step()
    small_first[300] = 1.306
    small_first[600] = 1.0
    for value in (large_first, small_first):
        assert measure.band_settle_time(TIME, value, 10e-6, 5e-3) == pytest.approx(50e-6, rel=1e-9)


def test_band_settle_band_is_in_volts():
    value = vc_step()
    value[500] = 1.3045              # inside 5 mV
    value[400] = 1.2945              # 5.5 mV under, outside
    assert measure.band_settle_time(TIME, value, 10e-6, 5e-3) == pytest.approx(30e-6, rel=1e-9)
    assert measure.band_settle_time(TIME, value, 10e-6, 6e-3) == pytest.approx(0.0, abs=1e-15)


def test_band_settle_ignores_samples_before_start():
    assert measure.band_settle_time(TIME, vc_step(), 10e-6, 5e-3) == pytest.approx(0.0, abs=1e-15)
    assert measure.band_settle_time(TIME, vc_step(), 5e-6, 5e-3) == pytest.approx(4.9e-6, rel=1e-9)


def test_band_settle_not_settled_at_end():
    value = vc_step()
    value[-20::2] = 1.32
    with pytest.raises(ValueError, match="not settled"):
        measure.band_settle_time(TIME, value, 10e-6, 5e-3)


@pytest.mark.parametrize("time, value, start, band", [
    (TIME, vc_step(), 10e-6, 0.0),
    (TIME, vc_step(), 10e-6, -5e-3),
    (TIME, vc_step(), -1e-6, 5e-3),
    (TIME, vc_step(), 101e-6, 5e-3),
    (TIME[::-1], vc_step(), 10e-6, 5e-3),
    (TIME, vc_step()[:-1], 10e-6, 5e-3),
    (TIME, np.where(TIME == TIME[300], np.nan, vc_step()), 10e-6, 5e-3),
    (TIME, ["1.8"] * 5 + ["x"] * (TIME.size - 5), 10e-6, 5e-3),
])
def test_band_settle_bad_input(time, value, start, band):
    with pytest.raises(ValueError):
        measure.band_settle_time(time, value, start, band)


def test_check_moved():
    measure.check_moved(TIME, vc_step(), 10e-6, 0.05)
    measure.check_moved(TIME, 3.1 - vc_step(), 10e-6, 0.05)        # moving up
    with pytest.raises(ValueError, match="within"):
        measure.check_moved(TIME, np.full(TIME.size, 1.8), 10e-6, 0.05)
    with pytest.raises(ValueError, match="within"):
        measure.check_moved(TIME, vc_step(), 10e-6, 0.6)
    with pytest.raises(ValueError, match="no sample before"):
        measure.check_moved(TIME, vc_step(), 0.0, 0.05)
    with pytest.raises(ValueError):
        measure.check_moved(TIME, vc_step(), 10e-6, 0.0)
