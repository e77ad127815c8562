# ==============================================================================
# fit.py  Model parameters from the block benches
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from seslog.measure import read_table                     # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

IUNIT           = 100e-9                # A, Ix = Iw = Iref
RANGE_LOW       = 10e-9                 # A
RANGE_HIGH      = 1e-6                  # A
FIT_MARGIN      = 0.05                  # Np, fit range of x beyond 10 nA and 1 uA
SPAN_MARGIN     = 1.2                   # slice fit span over the largest log drive
SLICE_COUNTS    = (1, 2, 4)             # log slices on at alpha 1/4, 1/2, 1
PAIR_RESIDUAL   = 1e-3                  # V, worst pair fit residual accepted
SLICE_RESIDUAL  = 0.02                  # worst slice fit residual accepted, share of amplitude
RATIO_RESIDUAL  = 0.05                  # Np, worst output ratio fit residual accepted
OFFSET_RESIDUAL = 5e-3                  # V, worst offset fit residual accepted
SLOPE_LIMITS    = (0.7, 2.0)            # plausible k over the range
M_LIMITS        = (1.0, 8.0)            # plausible slice slope factor
GRID            = 41                    # points of x in the polynomial fits

LEVEL_LOW  = math.log(RANGE_LOW / IUNIT)
LEVEL_HIGH = math.log(RANGE_HIGH / IUNIT)
X_LOW      = LEVEL_LOW - FIT_MARGIN
X_HIGH     = LEVEL_HIGH + FIT_MARGIN

MODEL_PARAMETERS = ("k0", "k1", "k2", "m", "islice", "tail_ratio",
                    "offset", "offset_slope", "offset_curve", "offset_cube",
                    "off_current", "off_current_slope", "off_current_curve", "off_current_cube",
                    "ratio_x", "ratio_w", "ratio_in",
                    "ratio_out", "ratio_out_slope", "ratio_out_curve", "ratio_out_cube",
                    "x_low", "x_high", "vpin", "npin", "cin")


class FitError(ValueError):
    pass


def _check(condition, message):
    if not condition:
        raise FitError(message)


def _covers(name, values, low, high):
    _check(values.min() <= low * (1 + 1e-6) and values.max() >= high * (1 - 1e-6),
           f"{name} spans {values.min():g} to {values.max():g}, not {low:g} to {high:g}")


def _increasing(x, *columns):
    order = np.argsort(x)
    _check(np.all(np.diff(x[order]) > 0), "sweep values repeat")
    return (x[order],) + tuple(column[order] for column in columns)


def _cubic(x, y, limit, name, unit):
    """Cubic in x through y; the worst residual must stay under limit."""
    cubic = np.polyfit(x, y, 3)
    residual = float(np.max(np.abs(np.polyval(cubic, x) - y)))
    _check(residual < limit, f"{name} fit residual {residual:g} {unit} is too large")
    return [float(value) for value in cubic[::-1]], residual


def slope_integral(level, k0, k1, k2):
    """Integral of k d(ln I) from IUNIT, in UT, at level = ln(I/IUNIT)."""
    return k0 * level + k1 * level**2 / 2 + k2 * level**3 / 3


# ------------------------------------------------------------------------------
# Log pair
# ------------------------------------------------------------------------------

def fit_pair(table):
    """k0, k1, k2 from the pair's source voltage against ln I."""
    current = table["current"]
    source = table["source"]
    thermal = table["thermal"]
    _check(np.all(current > 0), "pair current is not positive")
    _covers("pair current", current, RANGE_LOW, RANGE_HIGH)
    ut = float(np.mean(thermal))
    _check(0.015 < ut < 0.04 and np.ptp(thermal) < 1e-9 * ut, f"pair thermal voltage {ut:g} V is implausible")

    level = np.log(current / IUNIT)
    inside = (level >= LEVEL_LOW - 1e-9) & (level <= LEVEL_HIGH + 1e-9)
    _check(inside.sum() >= 9, "pair sweep has fewer than 9 points in range")
    level, volts = level[inside], source[inside] / ut
    design = np.column_stack([np.ones_like(level), level, level**2 / 2, level**3 / 3])
    solution, *_ = np.linalg.lstsq(design, volts, rcond=None)
    residual = float(np.max(np.abs(design @ solution - volts)) * ut)
    _check(residual < PAIR_RESIDUAL, f"pair fit residual {residual * 1e3:.3f} mV is too large")

    k0, k1, k2 = (float(value) for value in solution[1:])
    slopes = k0 + k1 * level + k2 * level**2
    _check(np.all((slopes > SLOPE_LIMITS[0]) & (slopes < SLOPE_LIMITS[1])),
           f"pair slope {slopes.min():.3f} to {slopes.max():.3f} is outside {SLOPE_LIMITS}")
    return {"k0": k0, "k1": k1, "k2": k2, "ut": ut, "pair_residual_mv": residual * 1e3}


def log_span(pair):
    """Largest slice drive of the log cells over the range, in volts."""
    drive = [abs(slope_integral(level, pair["k0"], pair["k1"], pair["k2"])) for level in (LEVEL_LOW, LEVEL_HIGH)]
    return max(drive) * pair["ut"]


# ------------------------------------------------------------------------------
# OTA slices
# ------------------------------------------------------------------------------

def zero_crossing(vdiff, sunk):
    vdiff, sunk = _increasing(vdiff, sunk)
    change = np.flatnonzero((sunk[:-1] < 0) & (sunk[1:] >= 0))
    _check(change.size == 1, f"slice current crosses zero {change.size} times, not once")
    index = change[0]
    return float(vdiff[index] - sunk[index] * (vdiff[index + 1] - vdiff[index]) / (sunk[index + 1] - sunk[index]))


def fit_tanh(vdiff, sunk, ut, span):
    """amplitude*tanh((vdiff - offset)/(2*m*UT)) fitted within +-span."""
    vdiff, sunk = _increasing(vdiff, sunk)
    _check(vdiff[0] <= -span and vdiff[-1] >= span, f"slice sweep does not reach +-{span * 1e3:.1f} mV")
    inside = np.abs(vdiff) <= span
    _check(inside.sum() >= 9, "slice sweep has fewer than 9 points in the fit span")
    v, i = vdiff[inside], sunk[inside]

    # start from the zero crossing and the slope there
    offset0 = zero_crossing(v, i)
    slope0 = float(np.interp(offset0, v, np.gradient(i, v)))
    _check(slope0 > 0, "slice transconductance is not positive")
    scale = max(abs(i[0]), abs(i[-1]))
    m0 = min(max(1.1 * scale / (2 * slope0 * ut), M_LIMITS[0]), M_LIMITS[1])

    def error(p):
        return p[0] * np.tanh((v - p[2]) / (2 * p[1] * ut)) - i / scale

    result = least_squares(error, [1.1, m0, offset0], x_scale=[1.0, 1.0, 1e-3], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    _check(result.success, f"slice fit did not converge: {result.message}")
    amplitude, m, offset = result.x
    residual = float(np.max(np.abs(result.fun)) / amplitude)
    _check(residual < SLICE_RESIDUAL, f"slice fit residual {residual * 100:.2f} % is too large")
    _check(M_LIMITS[0] < m < M_LIMITS[1], f"slice slope factor {m:.3f} is outside {M_LIMITS}")
    return {"amplitude": float(amplitude * scale), "m": float(m), "offset": float(offset), "residual": residual}


def _levels(table, low, high):
    drains = np.round(table["drain_v"], 6)
    levels = np.unique(drains)
    _check(levels[0] <= low and levels[-1] >= high,
           f"slice output voltages {levels[0]:.3f} to {levels[-1]:.3f} V do not bracket VC, {low:.3f} to {high:.3f} V")
    first = np.flatnonzero(levels <= low)[-1]
    last = np.flatnonzero(levels >= high)[0]
    levels = levels[first:last + 1]
    _check(len(levels) >= 5, f"slice has {len(levels)} output voltages over VC, fewer than 5")
    return drains, levels


def fit_slices(tables, ut, span, low, high):
    """Per output voltage from low to high: m, islice and offset of the slices
    with all four on, and the current that each slice switched off passes."""
    _check(set(tables) == set(SLICE_COUNTS), f"slice tables for {sorted(tables)} slices, not {SLICE_COUNTS}")
    for table in tables.values():
        _check(abs(float(np.mean(table["thermal"])) - ut) < 1e-6 * ut, "slice and pair ran at different temperatures")
    full = tables[4]
    drains, levels = _levels(full, low, high)
    fits = {}
    for level in levels:
        rows = drains == level
        fit = fit_tanh(full["v-sweep"][rows], full["sunk"][rows], ut, span)
        islice = fit["amplitude"] / 4
        off_currents = []
        for count in SLICE_COUNTS[:-1]:
            table = tables[count]
            match = np.abs(table["drain_v"] - level) < 1e-6
            _check(match.sum() >= 9, f"slice table for {count} on has no sweep at {level:.3f} V")
            crossing = zero_crossing(table["v-sweep"][match], table["sunk"][match])
            drive = count * islice * math.tanh((crossing - fit["offset"]) / (2 * fit["m"] * ut))
            off_currents.append(-drive / (4 - count))
        fits[float(level)] = {"m": fit["m"], "islice": islice, "offset": fit["offset"], "residual": fit["residual"],
                              "off_current": float(np.mean(off_currents)),
                              "off_spread": float(np.ptp(off_currents))}
    return fits


def fit_offsets(slices, output):
    """Offset and off-slice current at the VC of each output current, as cubics in x."""
    drains = np.array(list(slices))
    x = np.linspace(X_LOW, X_HIGH, GRID)
    vc = np.interp(x, output["vc_x"], output["vc"])
    offset = np.interp(vc, drains, [fit["offset"] for fit in slices.values()])
    off_current = np.interp(vc, drains, [fit["off_current"] for fit in slices.values()])
    offset_cubic, offset_residual = _cubic(x, offset, OFFSET_RESIDUAL, "offset", "V")
    current_cubic, current_residual = _cubic(x, off_current, 0.05 * IUNIT, "off-slice current", "A")

    # m and islice at the VC of Iout = Iw
    vc_mid = float(np.interp(0.0, output["vc_x"], output["vc"]))
    m = float(np.interp(vc_mid, drains, [fit["m"] for fit in slices.values()]))
    islice = float(np.interp(vc_mid, drains, [fit["islice"] for fit in slices.values()]))
    parameters = {"m": m, "islice": islice}
    for name, cubic in (("offset", offset_cubic), ("off_current", current_cubic)):
        for suffix, value in zip(("", "_slope", "_curve", "_cube"), cubic):
            parameters[name + suffix] = value
    quality = {"offset_residual_mv": offset_residual * 1e3, "off_current_residual_na": current_residual * 1e9,
               "off_current_spread_na": max(fit["off_spread"] for fit in slices.values()) * 1e9,
               "slice_residual_pct": max(fit["residual"] for fit in slices.values()) * 100}
    return parameters, quality


# ------------------------------------------------------------------------------
# Bias, input mirror, output stage
# ------------------------------------------------------------------------------

def fit_bias(table):
    values = {name: float(table[name][0]) for name in ("ix", "iw", "unit_log", "unit_antilog")}
    for name, value in values.items():
        _check(0.2 * IUNIT < value < 2 * IUNIT, f"bias current {name} = {value:g} A is implausible")
    return {"ratio_x": values["ix"] / IUNIT, "ratio_w": values["iw"] / IUNIT,
            "tail_ratio": values["unit_log"] / values["unit_antilog"]}


def fit_input(table, pin, ut):
    """Input mirror ratio, pin diode drop and slope, pin capacitance."""
    current, copy, drop = _increasing(table["input"], table["copy"], table["drop"])
    _covers("input current", current, RANGE_LOW, RANGE_HIGH)
    level = np.log(current / IUNIT)
    inside = (level >= LEVEL_LOW - 1e-9) & (level <= LEVEL_HIGH + 1e-9)
    _check(np.all(copy[inside] > 0), "input mirror copy is not positive")
    ratio = float(np.exp(np.mean(np.log(copy[inside] / current[inside]))))
    slope, vpin = np.polyfit(level[inside], drop[inside], 1)
    npin = slope / ut
    _check(0.3 < vpin < 1.5 and 1.0 < npin < 4.0, f"input pin drop {vpin:.3f} V, n {npin:.2f} is implausible")

    frequency = float(pin["frequency"][0])
    capacitance = float(pin["susceptance"][0]) / (2 * math.pi * frequency)
    _check(0 < capacitance < 10e-12, f"input capacitance {capacitance:g} F is implausible")
    return {"ratio_in": ratio, "vpin": float(vpin), "npin": float(npin), "cin": capacitance}


def fit_output(table, iw):
    """Mout to Mc ratio against x = ln(Iout/Iw) as a cubic, and VC against x."""
    output, feedback, control = _increasing(table["output"], table["feedback"], table["control"])
    _check(np.all(feedback > 0), "output stage feedback current is not positive")
    _covers("output current", output, RANGE_LOW, RANGE_HIGH)
    x = np.log(output / iw)
    inside = (x >= X_LOW) & (x <= X_HIGH)
    _check(inside.sum() >= 9, "output stage sweep has fewer than 9 points in range")
    cubic, residual = _cubic(x[inside], np.log(output / feedback)[inside], RATIO_RESIDUAL, "output ratio", "Np")
    parameters = {"ratio_out": math.exp(cubic[0]), "ratio_out_slope": cubic[1],
                  "ratio_out_curve": cubic[2], "ratio_out_cube": cubic[3]}
    return parameters, {"ratio_residual_db": residual * 20 / math.log(10)}, {"vc_x": x, "vc": control}


# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------

def read_blocks(folder):
    folder = Path(folder)
    return {
        "pair": read_table(folder / "pair.txt", ["current", "source", "thermal"]),
        "slice": {count: read_table(folder / f"slice_on{count}.txt", ["v-sweep", "sunk", "thermal", "drain_v"])
                  for count in SLICE_COUNTS},
        "bias": read_table(folder / "mirrors_bias.txt", ["ix", "iw", "unit_log", "unit_antilog"]),
        "input": read_table(folder / "mirrors_input.txt", ["input", "copy", "drop"]),
        "pin": read_table(folder / "mirrors_pin.txt", ["frequency", "susceptance"]),
        "output": read_table(folder / "mirrors_output.txt", ["control", "feedback", "output"]),
    }


def fit_blocks(blocks):
    """Every model parameter from the block tables of read_blocks, and the fits' residuals."""
    pair = fit_pair(blocks["pair"])
    bias = fit_bias(blocks["bias"])
    mirror = fit_input(blocks["input"], blocks["pin"], pair["ut"])
    output, output_quality, curve = fit_output(blocks["output"], bias["ratio_w"] * IUNIT)
    vc = np.interp([X_LOW, X_HIGH], curve["vc_x"], curve["vc"])
    slices = fit_slices(blocks["slice"], pair["ut"], SPAN_MARGIN * log_span(pair), vc.min(), vc.max())
    offsets, offset_quality = fit_offsets(slices, curve)

    parameters = {"x_low": X_LOW, "x_high": X_HIGH}
    for part in (pair, bias, mirror, output, offsets):
        parameters.update({name: value for name, value in part.items() if name in MODEL_PARAMETERS})
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    _check(not missing, f"no value for {', '.join(missing)}")
    for name, value in parameters.items():
        _check(math.isfinite(value), f"{name} is not finite")
    parameters["ut"] = pair["ut"]
    quality = {"pair_residual_mv": pair["pair_residual_mv"], **output_quality, **offset_quality}
    return parameters, quality


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------

def _polynomial(p, name, level):
    return sum(p.get(name + suffix, 0.0) * level**power
               for power, suffix in enumerate(("", "_slope", "_curve", "_cube")))


def solve_output(iin, slices, p):
    """Iout from the model's equations for the current that the log side sees."""
    k = (p["k0"], p["k1"], p["k2"])
    ut, m = p["ut"], p["m"]
    islice = p.get("islice", 50e-9)
    iw = p.get("ratio_w", 1.0) * IUNIT
    ix = p.get("ratio_x", 1.0) * IUNIT
    ratio_out = p.get("ratio_out", 1.0)
    f_log = slope_integral(math.log(p.get("ratio_in", 1.0) * iin / IUNIT), *k)
    f_x = slope_integral(math.log(ix / IUNIT), *k)
    f_w = slope_integral(math.log(iw / IUNIT), *k)

    def balance(x):
        level = min(max(x, p.get("x_low", -math.inf)), p.get("x_high", math.inf))
        v_offset = _polynomial(p, "offset", level)
        i_off = _polynomial(p, "off_current", level)
        rise = sum(p.get("ratio_out" + suffix, 0.0) * level**power
                   for power, suffix in ((1, "_slope"), (2, "_curve"), (3, "_cube")))
        i_c = iw * math.exp(x) / (ratio_out * math.exp(rise))
        f_c = slope_integral(math.log(i_c / IUNIT), *k)
        drive_log = (slices * p.get("tail_ratio", 1.0) * islice * math.tanh(((f_log - f_x) * ut - v_offset) / (2 * m * ut))
                     + (4 - slices) * i_off)
        drive_antilog = 4 * islice * math.tanh(((f_c - f_w) * ut + v_offset) / (2 * m * ut))
        return (drive_antilog - drive_log) / islice

    return iw * math.exp(brentq(balance, -8.0, 8.0, xtol=1e-13))
