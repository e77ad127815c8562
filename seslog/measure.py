# ==============================================================================
# measure.py  Figures of merit from Seslog bench data
# ==============================================================================

import math
from pathlib import Path

import numpy as np


# -----------------------------------------------------------------------------
#  Defaults
# -----------------------------------------------------------------------------

IX              = 100e-9      # A, input normalization current
IW              = 100e-9      # A, output weight current
FIT_LOW         = 30e-9       # A
FIT_HIGH        = 300e-9      # A
END_TOLERANCE   = 1e-9        # relative, on the fit range ends
FIT_POINTS      = 3
DROP_DB         = 3.0
FINAL_WINDOW    = 0.02        # share of the record used for the final value
OFF_FRACTION    = 0.01        # highest output before the wake-up, share of the ideal
UNPOWERED_SHARE = 0.1         # early share of a supply ramp in which nothing conducts
STEP_MIN_V      = 0.17         # V, least supply step the supply bench must make
LEVEL_WINDOW    = 20e-6        # s, settled level before each supply edge and at the end
LEVEL_BAND_V    = 1e-3         # V, supply taken as still on its level
DC_PHASE_DEG    = 45.0         # a loop gain further from 0 degrees at its lowest frequency is not negative feedback


# -----------------------------------------------------------------------------
#  Input checks
# -----------------------------------------------------------------------------

def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a list of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a flat list of numbers, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} points, at least {minimum} needed")
    bad = ~np.isfinite(array)
    if bad.any():
        index = int(np.argmax(bad))
        raise ValueError(f"{name}: non-finite value {array[index]} at index {index}")
    return array


def _pair(x_name, x, y_name, y, minimum=1):
    x = _vector(x_name, x, minimum)
    y = _vector(y_name, y, minimum)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    return x, y


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: non-finite value {number}")
    if positive and number <= 0:
        raise ValueError(f"{name}: {number:g} is not positive")
    return number


def _positive(name, array):
    bad = array <= 0
    if bad.any():
        index = int(np.argmax(bad))
        raise ValueError(f"{name}: value {array[index]:g} at index {index} is not positive")
    return array


def _increasing(name, array):
    bad = np.diff(array) <= 0
    if bad.any():
        index = int(np.argmax(bad)) + 1
        raise ValueError(f"{name}: not strictly increasing at index {index} "
                         f"({array[index - 1]:g} then {array[index]:g})")
    return array


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# -----------------------------------------------------------------------------
#  Data files
# -----------------------------------------------------------------------------

def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of float arrays keyed by the requested column names, which
    are matched against the header without regard to case.
    """
    path = Path(path)
    if isinstance(columns, str):
        columns = [columns]
    columns = list(columns)
    if not columns:
        raise ValueError("no columns requested")

    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    header_number, names = lines[0]
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path}: line {header_number} holds numbers, not column names "
                         "(was wr_vecnames set?)")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: no data rows below the header")

    # parse rows
    data = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, "
                             f"the header has {len(names)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            shown = " ".join(fields)[:80]
            raise ValueError(f"{path}: line {number} does not parse as numbers: {shown}") from None
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise ValueError(f"{path}: line {rows[row][0]}, column {names[column]}: "
                         f"non-finite value {data[row, column]}")

    # pick columns
    # ngspice writes a complex vector as two columns under one name (real,
    # imaginary), and repeats the AC frequency scale when it is also listed.
    # A repeat is accepted only when it equals the first column or is all zero.
    lowered = [name.lower() for name in names]
    table = {}
    for column in columns:
        positions = [index for index, name in enumerate(lowered) if name == column.lower()]
        if not positions:
            raise ValueError(f"{path}: no column {column!r} (header: {' '.join(names)})")
        values = data[:, positions[0]]
        for position in positions[1:]:
            repeat = data[:, position]
            if not (np.array_equal(repeat, values) or not repeat.any()):
                raise ValueError(f"{path}: column {column!r} appears {len(positions)} times "
                                 "with different values, as a complex vector does; "
                                 "write its magnitude instead")
        table[column] = values.copy()
    return table


# -----------------------------------------------------------------------------
#  Transfer
# -----------------------------------------------------------------------------

def ideal_output(iin, alpha, ix=IX, iw=IW):
    """Ideal law Iw*(Iin/Ix)**alpha."""
    iin = _positive("iin", _vector("iin", iin))
    alpha = _scalar("alpha", alpha)
    ix = _scalar("ix", ix, positive=True)
    iw = _scalar("iw", iw, positive=True)
    return iw * (iin / ix) ** alpha


def conformance_db(iin, iout, alpha, ix=IX, iw=IW):
    """Per-point signed error 20*log10(iout/ideal) in dB."""
    iin, iout = _pair("iin", iin, "iout", iout)
    _positive("iout", iout)
    return 20 * np.log10(iout / ideal_output(iin, alpha, ix, iw))


def fit_exponent(iin, iout, low=FIT_LOW, high=FIT_HIGH):
    """Least-squares slope of ln(iout) against ln(iin) for low <= iin <= high."""
    iin, iout = _pair("iin", iin, "iout", iout)
    low = _scalar("low", low, positive=True)
    high = _scalar("high", high, positive=True)
    if high <= low:
        raise ValueError(f"fit range is empty: low {low:g} A, high {high:g} A")

    inside = (iin >= low * (1 - END_TOLERANCE)) & (iin <= high * (1 + END_TOLERANCE))
    count = int(inside.sum())
    if count < FIT_POINTS:
        raise ValueError(f"only {count} of {iin.size} points lie in {low:g} A <= iin <= {high:g} A, "
                         f"the exponent fit needs at least {FIT_POINTS}")
    x = iin[inside]
    y = _positive("iout in the fit range", iout[inside])
    if np.unique(x).size < 2:
        raise ValueError("every point in the fit range has the same iin")

    log_x = np.log(x)
    log_y = np.log(y)
    spread = log_x - log_x.mean()
    return float(np.dot(spread, log_y - log_y.mean()) / np.dot(spread, spread))


def exponent_error_pct(iin, iout, alpha, low=FIT_LOW, high=FIT_HIGH):
    """Fitted exponent against the nominal one, 100*(fit/alpha - 1)."""
    alpha = _scalar("alpha", alpha)
    if alpha == 0:
        raise ValueError("alpha must not be zero")
    return 100 * (fit_exponent(iin, iout, low, high) / alpha - 1)


def worst(values):
    """Signed value of largest magnitude, the first one on a tie."""
    values = _vector("values", values)
    return float(values[int(np.argmax(np.abs(values)))])


# -----------------------------------------------------------------------------
#  Frequency response
# -----------------------------------------------------------------------------

def bandwidth_hz(freq, magnitude, reference=None):
    """Frequency where the response first falls 3 dB below the reference.

    The reference is the magnitude at the lowest frequency unless given. The
    crossing is interpolated in dB against log10(freq). The drop is exactly
    3.0 dB, so a single pole is reported 0.24 % below its pole frequency.
    """
    freq, magnitude = _pair("freq", freq, "magnitude", magnitude, minimum=2)
    _positive("freq", freq)
    _positive("magnitude", magnitude)
    _increasing("freq", freq)

    level = 20 * np.log10(magnitude)
    if reference is None:
        top = level[0]
    else:
        top = 20 * math.log10(_scalar("reference", reference, positive=True))
    target = top - DROP_DB
    if level[0] <= target:
        raise ValueError(f"magnitude at the lowest frequency ({freq[0]:g} Hz) is already "
                         f"{DROP_DB:g} dB below the reference")

    below = np.nonzero(level <= target)[0]
    if below.size == 0:
        raise ValueError(f"response never falls {DROP_DB:g} dB up to {freq[-1]:g} Hz "
                         f"(largest drop {top - level.min():.3f} dB)")
    upper = int(below[0])
    lower = upper - 1
    log_freq = np.log10(freq)
    share = (level[lower] - target) / (level[lower] - level[upper])
    return float(10 ** (log_freq[lower] + share * (log_freq[upper] - log_freq[lower])))


# -----------------------------------------------------------------------------
#  Settling
# -----------------------------------------------------------------------------

def _record(time, value, t_start):
    """Checked time record, start time inside it, and the final-value window."""
    time, value = _pair("time", time, "value", value, minimum=2)
    _increasing("time", time)
    t_start = _scalar("t_start", t_start)
    if not time[0] <= t_start <= time[-1]:
        raise ValueError(f"t_start {t_start:g} s lies outside the record "
                         f"({time[0]:g} s to {time[-1]:g} s)")
    tail = time >= time[-1] - FINAL_WINDOW * (time[-1] - time[0])
    return time, value, t_start, tail


def settle_time(time, value, t_start, tolerance_db=1.0, final=None):
    """Time from t_start to the last sample outside +-tolerance_db of final.

    The final value defaults to the mean over the last 2 % of the record. A
    sample that is not positive counts as outside. Returns 0.0 when no sample
    from t_start on is outside.
    """
    time, value, t_start, tail = _record(time, value, t_start)
    tolerance_db = _scalar("tolerance_db", tolerance_db, positive=True)
    if final is None:
        final = float(value[tail].mean())
    else:
        final = _scalar("final", final)
    if final <= 0:
        raise ValueError(f"final value {final:g} is not positive")

    # band check
    ratio = np.where(value > 0, value / final, 1.0)
    outside = (value <= 0) | (np.abs(20 * np.log10(ratio)) > tolerance_db)
    return _last_outside(time, value, outside, tail, t_start, f"+-{tolerance_db:g} dB of {final:g}")


def _last_outside(time, value, outside, tail, t_start, band_text):
    """Time from t_start to the last sample outside the band; the tail must be inside."""
    if (outside & tail).any():
        index = int(np.nonzero(outside & tail)[0][-1])
        raise ValueError(f"not settled by the end of the record: value {value[index]:g} "
                         f"at {time[index]:g} s is outside {band_text}")

    late = np.nonzero(outside & (time >= t_start))[0]
    if late.size == 0:
        return 0.0
    return float(time[late[-1]] - t_start)


def band_settle_time(time, value, t_start, band):
    """Time from t_start to the last sample outside +-band of the final value.

    The band is in the unit of value, and the final value is the mean over the
    last FINAL_WINDOW of the record. Returns 0.0 when no sample from t_start on
    is outside.
    """
    time, value, t_start, tail = _record(time, value, t_start)
    band = _scalar("band", band, positive=True)
    final = float(value[tail].mean())
    outside = np.abs(value - final) > band
    return _last_outside(time, value, outside, tail, t_start, f"+-{band:g} of {final:g}")


def check_moved(time, value, t_start, minimum):
    """Raise unless the final value lies at least minimum away from the level before t_start."""
    time, value = _pair("time", time, "value", value, minimum=2)
    _increasing("time", time)
    t_start = _scalar("t_start", t_start)
    minimum = _scalar("minimum", minimum, positive=True)
    before = time < t_start - 1e-9 * (time[-1] - time[0])
    if not before.any():
        raise ValueError(f"no sample before the wake-up at {t_start:g} s")
    start = float(value[before].mean())
    final = final_value(time, value)
    if abs(final - start) < minimum:
        raise ValueError(f"final value {final:g} lies within {minimum:g} of the level "
                         f"{start:g} before the wake-up")


def final_value(time, value):
    """Mean over the last FINAL_WINDOW of the record."""
    time, value = _pair("time", time, "value", value, minimum=2)
    _increasing("time", time)
    tail = time >= time[-1] - FINAL_WINDOW * (time[-1] - time[0])
    return float(value[tail].mean())


def overshoot_db(time, value, t_start):
    """Highest sample from t_start on over the final value, in dB."""
    time, value, t_start, _ = _record(time, value, t_start)
    final = final_value(time, value)
    if final <= 0:
        raise ValueError(f"final value {final:g} is not positive")
    return float(20 * np.log10(value[time >= t_start].max() / final))


def check_wakeup(time, value, t_start, expected, tolerance_db=1.0, off_fraction=OFF_FRACTION,
                 event="the wake-up"):
    """Raise unless the record starts off and ends within tolerance of expected.

    A wake-up that never happens, or one that settles on a wrong value, would
    otherwise pass a settle time taken against the record's own end.
    """
    time, value = _pair("time", time, "value", value, minimum=2)
    _increasing("time", time)
    t_start = _scalar("t_start", t_start)
    expected = _scalar("expected", expected, positive=True)
    tolerance_db = _scalar("tolerance_db", tolerance_db, positive=True)
    off_fraction = _scalar("off_fraction", off_fraction, positive=True)

    # a sample that falls on t_start by rounding is taken as after it
    before = time < t_start - 1e-9 * (time[-1] - time[0])
    if not before.any():
        raise ValueError(f"no sample before {event} at {t_start:g} s")
    highest = float(np.abs(value[before]).max())
    if highest > off_fraction * expected:
        raise ValueError(f"output {highest:g} before {event} is above the power-down "
                         f"level ({off_fraction:g} of {expected:g})")

    final = final_value(time, value)
    if final <= 0:
        raise ValueError(f"final value {final:g} is not positive")
    error = 20 * math.log10(final / expected)
    if abs(error) > tolerance_db:
        raise ValueError(f"final value {final:g} is {error:+.2f} dB from the ideal {expected:g}")


def check_powerup(time, value, ramp_end, expected, tolerance_db=1.0, off_fraction=OFF_FRACTION):
    """Raise unless the record starts unpowered and ends within tolerance of expected.

    The output must be off over the first UNPOWERED_SHARE of the supply ramp,
    where the supply is still under every threshold of the macro.
    """
    ramp_end = _scalar("ramp_end", ramp_end, positive=True)
    check_wakeup(time, value, UNPOWERED_SHARE * ramp_end, expected, tolerance_db, off_fraction,
                 event=f"{UNPOWERED_SHARE:g} of the supply ramp")

# -----------------------------------------------------------------------------
#  Supply step
# -----------------------------------------------------------------------------

def supply_edges(time, supply, minimum=STEP_MIN_V):
    """Times where the supply leaves one level for the other, in order.

    The first level is the supply's first sample and the other the sample
    farthest from it; a step smaller than minimum raises.
    """
    time, supply = _pair("time", time, "supply", supply, minimum=2)
    _increasing("time", time)
    minimum = _scalar("minimum", minimum, positive=True)
    start = supply[0]
    other = supply[int(np.argmax(np.abs(supply - start)))]
    if abs(other - start) < minimum:
        raise ValueError(f"supply moves by {abs(other - start):g} V, less than the {minimum:g} V step")

    # each edge starts at the last sample still on the level it leaves
    middle = 0.5 * (start + other)
    above = supply > middle
    crossings = np.nonzero(above[1:] != above[:-1])[0] + 1
    edges = []
    for index in crossings:
        level = start if abs(supply[index - 1] - start) < abs(supply[index - 1] - other) else other
        on_level = np.nonzero(np.abs(supply[:index] - level) <= LEVEL_BAND_V)[0]
        if on_level.size == 0:
            raise ValueError(f"supply never settles on {level:g} V before {time[index]:g} s")
        edges.append(float(time[on_level[-1]]))
    return edges


def _settled_level(time, value, end, window, expected, tolerance_db, where):
    inside = (time >= end - window) & (time <= end)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two samples in the {window:g} s {where}")
    level = float(value[inside].mean())
    if level <= 0:
        raise ValueError(f"output {level:g} {where} is not positive")
    error = 20 * math.log10(level / expected)
    if abs(error) > tolerance_db:
        raise ValueError(f"output {level:g} {where} is {error:+.2f} dB from the ideal {expected:g}")
    return level


def supply_step_db(time, value, supply, expected, tolerance_db=1.0, window=LEVEL_WINDOW):
    """Signed largest excursion after any supply edge, in dB against the level before it.

    The level settled before each edge and at the end of the record must lie
    within tolerance_db of expected, so a dead or wrong output cannot pass
    with a flat record.
    """
    time, value = _pair("time", time, "value", value, minimum=2)
    expected = _scalar("expected", expected, positive=True)
    tolerance_db = _scalar("tolerance_db", tolerance_db, positive=True)
    window = _scalar("window", window, positive=True)
    edges = supply_edges(time, supply)
    ends = edges[1:] + [float(time[-1])]

    excursions = []
    for edge, end in zip(edges, ends):
        level = _settled_level(time, value, edge, window, expected, tolerance_db,
                               f"before the supply edge at {edge:g} s")
        after = (time > edge) & (time <= end)
        if not after.any():
            raise ValueError(f"no sample after the supply edge at {edge:g} s")
        if (value[after] <= 0).any():
            raise ValueError(f"output falls to zero or below after the supply edge at {edge:g} s")
        excursions.append(worst(20 * np.log10(value[after] / level)))
    _settled_level(time, value, time[-1], window, expected, tolerance_db, "at the end of the record")
    return worst(excursions)


def response_at(freq, magnitude, at):
    """Magnitude at the frequency at, interpolated in log-log."""
    freq, magnitude = _pair("freq", freq, "magnitude", magnitude, minimum=2)
    _positive("freq", freq)
    _positive("magnitude", magnitude)
    _increasing("freq", freq)
    at = _scalar("at", at, positive=True)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep ({freq[0]:g} Hz to {freq[-1]:g} Hz)")
    return float(10 ** np.interp(math.log10(at), np.log10(freq), np.log10(magnitude)))


# -----------------------------------------------------------------------------
#  Loop gain
# -----------------------------------------------------------------------------

def loop_margin(freq, real, imag):
    """Crossover frequency and phase margin of a loop gain given as real and imaginary parts.

    The crossover is the first fall of |T| through 1, interpolated in log-log,
    and the margin is 180 degrees plus the phase there, with the phase unwrapped
    from the lowest frequency. The gain must start above 1 near 0 degrees.
    """
    freq, real = _pair("freq", freq, "real", real, minimum=2)
    _, imag = _pair("freq", freq, "imag", imag, minimum=2)
    _positive("freq", freq)
    _increasing("freq", freq)
    gain = real + 1j * imag
    magnitude = np.abs(gain)
    _positive("loop gain magnitude", magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > DC_PHASE_DEG:
        raise ValueError(f"loop gain at {freq[0]:g} Hz has a phase of {phase[0]:.1f} degrees, "
                         "not that of negative feedback")
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain at {freq[0]:g} Hz is {magnitude[0]:g}, not above 1")

    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError(f"loop gain never falls to 1 up to {freq[-1]:g} Hz")
    upper = int(below[0])
    lower = upper - 1
    level = np.log10(magnitude)
    share = level[lower] / (level[lower] - level[upper])
    log_freq = np.log10(freq)
    crossover = 10 ** (log_freq[lower] + share * (log_freq[upper] - log_freq[lower]))
    phase_at = phase[lower] + share * (phase[upper] - phase[lower])
    return float(crossover), float(180 + phase_at)
