# ==============================================================================
# records.py  Figures of the wide transfer and envelope records
# ==============================================================================

import math

import numpy as np

from seslog.measure import IW, IX, _increasing, _pair, _scalar, _vector

BAND_DB = 1.0       # dB, band of the law in both records


# -----------------------------------------------------------------------------
#  Wide transfer
# -----------------------------------------------------------------------------

def law_error_db(iin, iout, alpha, ix=IX, iw=IW):
    """Error against Iw*(Iin/Ix)**alpha in dB; an output that is not positive gives -inf."""
    iin, iout = _pair("iin", iin, "iout", iout)
    if np.any(iin <= 0):
        raise ValueError("iin: not every input is positive")
    alpha = _scalar("alpha", alpha)
    ideal = iw * (iin / ix) ** alpha
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(iout > 0, 20 * np.log10(np.where(iout > 0, iout, 1.0) / ideal), -np.inf)


def error_at(iin, error, points):
    """Error at each of points, interpolated against ln(iin); the points must lie in the sweep."""
    iin, error = _pair("iin", iin, "error", np.where(np.isneginf(error), -1e9, error), minimum=2)
    _increasing("iin", iin)
    points = _vector("points", points)
    outside = (points < iin[0] * (1 - 1e-9)) | (points > iin[-1] * (1 + 1e-9))
    if outside.any():
        raise ValueError(f"point {points[int(np.argmax(outside))]:g} A lies outside the sweep "
                         f"({iin[0]:g} A to {iin[-1]:g} A)")
    values = np.interp(np.log(points), np.log(iin), error)
    return np.where(values < -1e8, -np.inf, values)


def band_range(iin, error, centre=IX, band=BAND_DB):
    """Lowest and highest input of the run of points within +-band that holds centre.

    Each end is interpolated against ln(iin) where the error leaves the band, and
    is the sweep's own end, with its flag set, where it never does. Returns
    (low, high, low_is_end, high_is_end), or None when the error at centre is
    already outside the band.
    """
    iin, error = _pair("iin", iin, "error", np.where(np.isneginf(error), -1e9, error), minimum=2)
    _increasing("iin", iin)
    band = _scalar("band", band, positive=True)
    inside = np.abs(error) <= band
    start = int(np.argmin(np.abs(np.log(iin / centre))))
    if not inside[start]:
        return None

    def edge(step):
        index = start
        while 0 <= index + step < iin.size and inside[index + step]:
            index += step
        if not 0 <= index + step < iin.size:
            return float(iin[index]), True
        outer = index + step
        target = math.copysign(band, error[outer])
        level = error[outer] if error[outer] > -1e8 else -10 * band
        share = (target - error[index]) / (level - error[index])
        log_edge = math.log(iin[index]) + share * (math.log(iin[outer]) - math.log(iin[index]))
        return float(math.exp(log_edge)), False

    low, low_is_end = edge(-1)
    high, high_is_end = edge(+1)
    return low, high, low_is_end, high_is_end


# -----------------------------------------------------------------------------
#  Envelope
# -----------------------------------------------------------------------------

def ripple_mean(alpha, depth, points=4096):
    """Mean of (1 + depth*sin)**alpha over one period of the ripple."""
    alpha = _scalar("alpha", alpha)
    depth = _scalar("depth", depth)
    if not 0 <= depth < 1:
        raise ValueError(f"depth {depth:g} must lie in [0, 1)")
    phase = 2 * math.pi * np.arange(points) / points
    return float(np.mean((1 + depth * np.sin(phase)) ** alpha))


def ripple_depth(time, value, frequency):
    """Amplitude of the component at frequency over the mean, fitted by least squares."""
    phase = 2 * math.pi * frequency * time
    design = np.column_stack([np.ones_like(time), np.sin(phase), np.cos(phase)])
    mean, sine, cosine = np.linalg.lstsq(design, value, rcond=None)[0]
    return math.hypot(sine, cosine) / mean if mean > 0 else 0.0


def step_figures(time, iin, iout, alpha, start, end, envelope, depth, frequency, window, ix=IX, iw=IW,
                 band=BAND_DB):
    """Figures of one envelope step from start to end.

    iin is the source's own current, which carries the ripple, and envelope is
    the step's level without it. Returns a dict with
      mean_error_db   output mean over the last window against the law's mean over the ripple
      settle_s        time from start to the last sample outside +-band of the law, taken
                      sample by sample
      drift_db        output mean over the last window against the window before it
      ripple_db       depth of the ripple on the output against that on the law, over the
                      last window
    A dead output gives -inf for the mean and ripple and None for the settle time.
    """
    time, iin = _pair("time", time, "iin", iin, minimum=2)
    _, iout = _pair("time", time, "iout", iout, minimum=2)
    _increasing("time", time)
    alpha = _scalar("alpha", alpha)
    start = _scalar("start", start)
    end = _scalar("end", end)
    envelope = _scalar("envelope", envelope, positive=True)
    frequency = _scalar("frequency", frequency, positive=True)
    window = _scalar("window", window, positive=True)
    if not time[0] <= start < end <= time[-1] * (1 + 1e-12):
        raise ValueError(f"step {start:g} s to {end:g} s lies outside the record "
                         f"({time[0]:g} s to {time[-1]:g} s)")
    if end - start < 2 * window:
        raise ValueError(f"step of {end - start:g} s is shorter than two windows of {window:g} s")

    # means over the last window and the one before, weighted by time
    def mean(low, high):
        inside = (time >= low) & (time <= high)
        if inside.sum() < 4:
            raise ValueError(f"fewer than 4 samples from {low:g} s to {high:g} s")
        return float(np.trapezoid(iout[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    last = mean(end - window, end)
    before = mean(end - 2 * window, end - window)
    law_mean = iw * (envelope / ix) ** alpha * ripple_mean(alpha, depth)

    tail = (time >= end - window) & (time <= end)
    law = iw * (np.clip(iin, 1e-30, None) / ix) ** alpha
    law_ripple = ripple_depth(time[tail], law[tail], frequency)
    ripple = ripple_depth(time[tail], iout[tail], frequency)

    step = (time >= start) & (time <= end)
    dead = last <= 0
    figures = {
        "mean_error_db": -math.inf if dead else 20 * math.log10(last / law_mean),
        "drift_db": math.nan if dead or before <= 0 else 20 * math.log10(last / before),
        "ripple_db": -math.inf if ripple <= 0 or law_ripple <= 0 else 20 * math.log10(ripple / law_ripple),
        "settle_s": None,
    }
    if dead:
        return figures

    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.where(iout > 0, 20 * np.log10(np.where(iout > 0, iout, 1.0) / law), -np.inf)
    outside = step & ~(np.abs(error) <= band)
    if (outside & tail).any():
        return figures
    late = np.nonzero(outside)[0]
    figures["settle_s"] = 0.0 if late.size == 0 else float(time[late[-1]] - start)
    return figures


def failure_notes(failures):
    """Closing lines of a record table for the runs that failed, as (name, reason) pairs."""
    failures = list(failures)
    if not failures:
        return []
    return (["", "These runs failed, and their rows above hold no figures:", ""]
            + [f"- {name}: {reason}" for name, reason in failures])
