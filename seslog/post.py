# ==============================================================================
# post.py  Sign-off post script for the Seslog benches
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure


# -----------------------------------------------------------------------------
#  Bench settings
# -----------------------------------------------------------------------------

ALPHAS          = (0.25, 0.5, 1.0)
ALPHA_LABELS    = ("1/4", "1/2", "1")
CONFORMANCE_SEL = 1                  # index of the alpha 1/2 file
TRANSFER_FILES  = ("transfer_asel0.txt", "transfer_asel1.txt", "transfer_asel2.txt")
AC_FILES        = ("ac_asel0.txt", "ac_asel1.txt", "ac_asel2.txt")
WAKEUP_FILE     = "wakeup_asel{code}_{level}.txt"
WAKEUP_LEVELS   = ("10n", "100n", "1u")
SETTLE_LEVEL    = "100n"             # the wake-up time is held at this input
POWERUP_FILE    = "powerup_{ramp}_asel{code}_{level}.txt"
POWERUP_RAMPS   = ("10u", "1m")
POWERUP_CODES   = (1, 2)             # alpha 1/2 and 1
HOLD_SUPPLY_V   = 0.6                # V, the logic works above this and the detector must hold
POWERUP_OFF     = 0.05               # highest output early in the ramp, share of the ideal
SPAN_LOW        = 10e-9              # A, transfer sweep must reach down to this
SPAN_HIGH       = 1e-6               # A, and up to this
SPAN_TOLERANCE  = 1e-6               # relative
SETTLE_DB       = 1.0
LOOP_BAND_V     = 5e-3               # V, band of the internal settle on VC
LOOP_MOVE_V     = 0.05               # V, least travel of VC from its power-down level
SUPPLY_FILE     = "supply_step.txt"
REJECTION_FILE  = "supply_rejection.txt"
SUPPLY_IIN      = 100e-9             # A, input of the supply bench
SUPPLY_ALPHA    = 0.5
REJECTION_AT    = ((1e3, "1k"), (10e3, "10k"), (100e3, "100k"))
LOOP_FILE       = "loop_{level}.txt"
LOOP_LEVELS     = ("10n", "100n", "1u")

ASEL_FILE       = "asel_{level}.txt"
ASEL_LEVELS     = ("10n", "100n", "1u")
ASEL_FINAL_S    = 20e-6              # s, window of each final value, ending at the next change
ASEL_GROUP_S    = 1e-6               # s, pin edges closer than this make one change
ASEL_LAW_DB     = 1.0                # each final value against Iw*(Iin/Ix)^alpha
ASEL_FLOOR_A    = 1e-15              # A, a dead output is taken at this level in the excursion


class _Source:
    """Prefix errors raised while working on one file with its name."""

    def __init__(self, path):
        self.path = path

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is ValueError:
            raise ValueError(f"{self.path}: {error}") from None
        return False


def _run_folder(arguments):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set and no --dir was given")
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"run folder {folder} does not exist")
    return folder


# -----------------------------------------------------------------------------
#  Benches
# -----------------------------------------------------------------------------

def transfer(arguments, folder):
    conformance = None
    errors = []
    report = []
    for index, (alpha, label, name) in enumerate(zip(ALPHAS, ALPHA_LABELS, arguments.files)):
        path = folder / name
        table = measure.read_table(path, [arguments.iin, arguments.iout])
        iin = table[arguments.iin]
        iout = table[arguments.iout]
        with _Source(path):
            if np.any(np.diff(iin) <= 0):
                raise ValueError(f"{arguments.iin} is not strictly increasing")
            if iin[0] > SPAN_LOW * (1 + SPAN_TOLERANCE) or iin[-1] < SPAN_HIGH * (1 - SPAN_TOLERANCE):
                raise ValueError(f"sweep covers {iin[0]:g} A to {iin[-1]:g} A, "
                                 f"not {SPAN_LOW:g} A to {SPAN_HIGH:g} A")
            points = measure.conformance_db(iin, iout, alpha)
            fitted = measure.fit_exponent(iin, iout)
            error = measure.exponent_error_pct(iin, iout, alpha)
        if index == CONFORMANCE_SEL:
            conformance = points
        errors.append(error)
        report.append((label, fitted, error, measure.worst(points), iin.size))

    print(f"{'alpha':<6} {'exponent':>9} {'error %':>9} {'worst dB':>9} {'points':>7}",
          file=sys.stderr)
    for label, fitted, error, worst_db, count in report:
        print(f"{label:<6} {fitted:9.5f} {error:+9.3f} {worst_db:+9.3f} {count:7d}",
              file=sys.stderr)

    figures = [("conformance_db", value) for value in conformance]
    figures += [("exponent_error_pct", value) for value in errors]
    return figures


def ac(arguments, folder):
    figures = []
    for name in arguments.files:
        path = folder / name
        table = measure.read_table(path, [arguments.frequency, arguments.magnitude])
        with _Source(path):
            figures.append(("bandwidth_hz", measure.bandwidth_hz(table[arguments.frequency],
                                                                 table[arguments.magnitude])))
    return figures


def _scaled(label, what, suffixes):
    text = label.strip().lower()
    for suffix, scale in suffixes:
        if text.endswith(suffix):
            try:
                value = float(text[:-1]) * scale
            except ValueError:
                break
            if math.isfinite(value) and value > 0:
                return value
            break
    units = " or ".join(suffix for suffix, _ in suffixes)
    raise ValueError(f"{what} {label!r} is not a positive number in {units}")


def _current(label):
    return _scaled(label, "input level", (("n", 1e-9), ("u", 1e-6)))


def _duration(label):
    return _scaled(label, "ramp time", (("u", 1e-6), ("m", 1e-3)))


def wakeup(arguments, folder):
    if arguments.settle_level not in arguments.levels:
        raise ValueError(f"settle level {arguments.settle_level} is not among {arguments.levels}")
    settles = []
    overshoots = []
    loop_settles = []
    for code, alpha in enumerate(ALPHAS):
        for level in arguments.levels:
            path = folder / arguments.file.format(code=code, level=level)
            table = measure.read_table(path, [arguments.time, arguments.iout, arguments.vc])
            time, iout, vc = table[arguments.time], table[arguments.iout], table[arguments.vc]
            expected = float(measure.ideal_output([_current(level)], alpha)[0])
            with _Source(path):
                measure.check_wakeup(time, iout, arguments.t_start, expected, SETTLE_DB)
                overshoots.append(measure.overshoot_db(time, iout, arguments.t_start))
                if level == arguments.settle_level:
                    settle = measure.settle_time(time, iout, arguments.t_start, SETTLE_DB)
                    settles.append(settle * 1e6)

                # VC behind the output switch, held to its own final value
                measure.check_moved(time, vc, arguments.t_start, LOOP_MOVE_V)
                loop = measure.band_settle_time(time, vc, arguments.t_start, LOOP_BAND_V)
                loop_settles.append(loop * 1e6)
    return ([("settle_us", value) for value in settles]
            + [("overshoot_db", value) for value in overshoots]
            + [("loop_settle_us", value) for value in loop_settles])


def detector_release_v(supply, porb, hold_supply=HOLD_SUPPLY_V):
    """Supply at the sample from which PORB stays above half the supply to the end.

    The detector must have held PORB low at some sample above hold_supply, or
    it never held the output at all.
    """
    high = porb > supply / 2
    if not high[-1]:
        raise ValueError(f"PORB ends at {porb[-1]:g} V with the supply at {supply[-1]:g} V, "
                         "the supply detector never released")
    held = ~high & (supply > hold_supply)
    if not held.any():
        raise ValueError(f"PORB was never low with the supply above {hold_supply:g} V, "
                         "the supply detector never held")
    low = np.nonzero(~high)[0]
    return float(supply[low[-1] + 1])


def powerup(arguments, folder):
    overshoots = []
    settles = []
    releases = []
    for ramp in arguments.ramps:
        ramp_end = _duration(ramp)
        for code in arguments.codes:
            if not 0 <= code < len(ALPHAS):
                raise ValueError(f"ASEL code {code} is not one of 0 to {len(ALPHAS) - 1}")
            for level in arguments.levels:
                path = folder / arguments.file.format(ramp=ramp, code=code, level=level)
                table = measure.read_table(path, [arguments.time, arguments.iout,
                                                  arguments.supply, arguments.porb])
                time, iout = table[arguments.time], table[arguments.iout]
                expected = float(measure.ideal_output([_current(level)], ALPHAS[code])[0])
                with _Source(path):
                    releases.append(detector_release_v(table[arguments.supply],
                                                       table[arguments.porb]))
                    if time[-1] <= ramp_end:
                        raise ValueError(f"record ends at {time[-1]:g} s, before the end of "
                                         f"the ramp at {ramp_end:g} s")
                    # A 10 us ramp couples about 0.12 nA into IOUT through the junctions on
                    # the pin, over 1 % of the ideal 10 nA at alpha 1, so the bound is 5 %.
                    measure.check_powerup(time, iout, ramp_end, expected, SETTLE_DB, POWERUP_OFF)
                    overshoots.append(measure.overshoot_db(time, iout, time[0]))

                    # settled against the law, not against the record's own end
                    settle = measure.settle_time(time, iout, ramp_end, SETTLE_DB, final=expected)
                    settles.append(settle * 1e6)
    return ([("overshoot_db", value) for value in overshoots]
            + [("settle_us", value) for value in settles]
            + [("detector_release_v", value) for value in releases])

def supply(arguments, folder):
    path = folder / arguments.step_file
    table = measure.read_table(path, [arguments.time, arguments.iout, arguments.supply])
    expected = float(measure.ideal_output([arguments.iin], arguments.alpha)[0])
    with _Source(path):
        step = measure.supply_step_db(table[arguments.time], table[arguments.iout],
                                      table[arguments.supply], expected, SETTLE_DB)
    figures = [("step_db", step)]

    path = folder / arguments.rejection_file
    table = measure.read_table(path, [arguments.frequency, arguments.rejection])
    with _Source(path):
        for frequency, label in REJECTION_AT:
            value = measure.response_at(table[arguments.frequency], table[arguments.rejection], frequency)
            figures.append((f"rejection_{label}_pct_per_v", value))
    return figures


def loop(arguments, folder):
    crossovers = []
    margins = []
    for level in arguments.levels:
        _current(level)
        path = folder / arguments.file.format(level=level)
        table = measure.read_table(path, [arguments.frequency, arguments.real, arguments.imag])
        with _Source(path):
            crossover, margin = measure.loop_margin(table[arguments.frequency], table[arguments.real],
                                                    table[arguments.imag])
        crossovers.append(crossover)
        margins.append(margin)
    return ([("crossover_hz", value) for value in crossovers]
            + [("phase_margin_deg", value) for value in margins])

def _alpha_of_code(code):
    """Alpha of an ASEL code: 0 gives 1/4, 1 gives 1/2, 2 and 3 give 1."""
    return ALPHAS[min(int(code), 2)]


def asel_changes(time, code, group=ASEL_GROUP_S):
    """Changes of the ASEL code as (first index, settled index, old code, new code).

    Edges closer than group seconds to the one before make one change, so that
    two bits that move at the same instant never read as two changes.
    """
    edges = np.nonzero(np.diff(code) != 0)[0] + 1
    changes = []
    position = 0
    while position < edges.size:
        first = last = int(edges[position])
        while position + 1 < edges.size and time[edges[position + 1]] - time[last] < group:
            position += 1
            last = int(edges[position])
        changes.append((first, last, int(code[first - 1]), int(code[last])))
        position += 1
    return changes


def _final(time, iout, end, label):
    """Mean output over the ASEL_FINAL_S before end."""
    window = (time >= end - ASEL_FINAL_S) & (time < end)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"{label}: fewer than two samples in the final window before {end:g} s")
    return float(iout[window].mean())


def asel_record(time, iout, code, iin, group=ASEL_GROUP_S):
    """Excursion and settle time of each change of alpha in one record.

    Returns a list of (old alpha, new alpha, old final, new final, excursion in
    dB, settle time in s). Each final value must lie within ASEL_LAW_DB of
    Iw*(Iin/Ix)^alpha, so that a dead or stuck output fails. Codes that keep
    alpha (2 and 3) are passed over.
    """
    time, iout = measure._pair("time", time, "iout", iout, minimum=2)
    measure._increasing("time", time)
    code = np.asarray(code)
    if code.shape != time.shape:
        raise ValueError(f"code has {code.size} samples but time has {time.size}")

    changes = asel_changes(time, code, group)
    starts = [time[first] for first, _, _, _ in changes] + [time[-1]]
    results = []
    for index, (first, last, old_code, new_code) in enumerate(changes):
        old_alpha, new_alpha = _alpha_of_code(old_code), _alpha_of_code(new_code)
        if old_alpha == new_alpha:
            continue
        label = f"change {index + 1} at {time[first]:g} s (alpha {old_alpha:g} to {new_alpha:g})"
        begin, end = time[first], starts[index + 1]
        previous = starts[index - 1] if index > 0 else time[0]
        if begin - ASEL_FINAL_S < previous or end - ASEL_FINAL_S < time[last]:
            raise ValueError(f"{label}: the code is held less than the {ASEL_FINAL_S:g} s "
                             "final window on one side")
        old = _final(time, iout, begin, label)
        new = _final(time, iout, end, label)

        # both ends on the law
        for name, value, alpha in (("old", old, old_alpha), ("new", new, new_alpha)):
            law = float(measure.ideal_output([iin], alpha)[0])
            if value <= 0:
                raise ValueError(f"{label}: {name} final value {value:g} A is not positive")
            error = 20 * math.log10(value / law)
            if abs(error) > ASEL_LAW_DB:
                raise ValueError(f"{label}: {name} final value {value:g} A is {error:+.2f} dB "
                                 f"from the law {law:g} A")

        # excursion outside the band between the two final values
        segment = (time >= begin) & (time < end)
        values = np.maximum(iout[segment], ASEL_FLOOR_A)
        above = 20 * math.log10(values.max() / max(old, new))
        below = 20 * math.log10(min(old, new) / values.min())
        excursion = max(0.0, above, below)

        # settle to within 1 dB of the new final value, which the final window must hold
        outside = (iout[segment] <= 0) | (np.abs(20 * np.log10(values / new)) > SETTLE_DB)
        tail = time[segment] >= end - ASEL_FINAL_S
        if (outside & tail).any():
            raise ValueError(f"{label}: output leaves {SETTLE_DB:g} dB of its final value "
                             "inside the final window")
        settle = float(time[segment][outside].max() - begin) if outside.any() else 0.0
        results.append((old_alpha, new_alpha, old, new, excursion, settle))
    return results


def asel(arguments, folder):
    excursions = []
    settles = []
    report = []
    for level in arguments.levels:
        path = folder / arguments.file.format(level=level)
        columns = [arguments.time, arguments.iout, arguments.asel1, arguments.asel0, arguments.vdd]
        table = measure.read_table(path, columns)
        with _Source(path):
            supply = table[arguments.vdd]
            if np.any(supply <= 0):
                raise ValueError(f"{arguments.vdd} is not positive throughout")
            code = (2 * (table[arguments.asel1] > 0.5 * supply)
                    + (table[arguments.asel0] > 0.5 * supply))
            results = asel_record(table[arguments.time], table[arguments.iout], code,
                                  _current(level))
            found = sorted({(old, new) for old, new, *_ in results})
            wanted = sorted((old, new) for old in ALPHAS for new in ALPHAS if old != new)
            missing = [pair for pair in wanted if pair not in found]
            if missing:
                shown = ", ".join(f"{old:g} to {new:g}" for old, new in missing)
                raise ValueError(f"no change of alpha {shown}")
        for old_alpha, new_alpha, old, new, excursion, settle in results:
            excursions.append(excursion)
            settles.append(settle * 1e6)
            report.append((level, old_alpha, new_alpha, old, new, excursion, settle * 1e6))

    print(f"{'input':<6} {'alpha':>11} {'old nA':>9} {'new nA':>9} {'excursion dB':>13} "
          f"{'settle us':>10}", file=sys.stderr)
    for level, old_alpha, new_alpha, old, new, excursion, settle in report:
        print(f"{level:<6} {old_alpha:>4g} to {new_alpha:<4g} {old * 1e9:9.3f} {new * 1e9:9.3f} "
              f"{excursion:13.3f} {settle:10.1f}", file=sys.stderr)
    return ([("excursion_db", value) for value in excursions]
            + [("settle_us", value) for value in settles])


# -----------------------------------------------------------------------------
#  Command line
# -----------------------------------------------------------------------------

def _parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")

    # columns of the transient records
    record = argparse.ArgumentParser(add_help=False)
    record.add_argument("--time", default="time", help="time column")
    record.add_argument("--iout", default="iout", help="output current column")

    parser = argparse.ArgumentParser(
        prog="python3 -m seslog.post",
        description="Print Seslog sign-off figures as 'name = number' lines.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    bench = benches.add_parser("transfer", parents=[common],
                               help="conformance and exponent error")
    bench.add_argument("--files", nargs=3, default=list(TRANSFER_FILES),
                       metavar=("ASEL0", "ASEL1", "ASEL2"),
                       help="data files for alpha 1/4, 1/2 and 1")
    bench.add_argument("--iin", default="iin", help="input current column")
    bench.add_argument("--iout", default="iout", help="output current column")
    bench.set_defaults(run=transfer)

    bench = benches.add_parser("ac", parents=[common], help="-3 dB bandwidth")
    bench.add_argument("--files", nargs=3, default=list(AC_FILES),
                       metavar=("ASEL0", "ASEL1", "ASEL2"),
                       help="data files for alpha 1/4, 1/2 and 1")
    bench.add_argument("--frequency", default="frequency", help="frequency column")
    bench.add_argument("--magnitude", default="magnitude", help="linear magnitude column")
    bench.set_defaults(run=ac)

    bench = benches.add_parser("wakeup", parents=[common, record], help="settling after wake-up")
    bench.add_argument("--t-start", type=float, required=True, metavar="SECONDS",
                       help="time of the wake-up event")
    bench.add_argument("--file", default=WAKEUP_FILE,
                       help="data file pattern with {code} and {level}")
    bench.add_argument("--levels", nargs="+", default=list(WAKEUP_LEVELS),
                       help="input levels of the records, as 10n or 1u")
    bench.add_argument("--settle-level", default=SETTLE_LEVEL,
                       help="input level at which the wake-up time is taken")
    bench.add_argument("--vc", default="vc", help="loop node voltage column")
    bench.set_defaults(run=wakeup)

    bench = benches.add_parser("powerup", parents=[common, record], help="output after a supply ramp")
    bench.add_argument("--file", default=POWERUP_FILE,
                       help="data file pattern with {ramp}, {code} and {level}")
    bench.add_argument("--ramps", nargs="+", default=list(POWERUP_RAMPS),
                       help="supply ramp times of the records, as 10u or 1m")
    bench.add_argument("--codes", nargs="+", type=int, default=list(POWERUP_CODES),
                       help="ASEL codes of the records")
    bench.add_argument("--levels", nargs="+", default=list(WAKEUP_LEVELS),
                       help="input levels of the records, as 10n or 1u")
    bench.add_argument("--supply", default="supply_v", help="supply voltage column")
    bench.add_argument("--porb", default="porb", help="supply detector output column")
    bench.set_defaults(run=powerup)

    bench = benches.add_parser("supply", parents=[common, record], help="supply step and rejection")
    bench.add_argument("--step-file", default=SUPPLY_FILE, help="transient record of the step")
    bench.add_argument("--rejection-file", default=REJECTION_FILE, help="rejection against frequency")
    bench.add_argument("--iin", type=float, default=SUPPLY_IIN, help="input current of the record, A")
    bench.add_argument("--alpha", type=float, default=SUPPLY_ALPHA, help="exponent of the record")
    bench.add_argument("--supply", default="vmacro", help="macro supply column")
    bench.add_argument("--frequency", default="frequency", help="frequency column")
    bench.add_argument("--rejection", default="rejection", help="rejection column, %%/V")
    bench.set_defaults(run=supply)

    bench = benches.add_parser("loop", parents=[common], help="loop crossover and phase margin")
    bench.add_argument("--file", default=LOOP_FILE, help="data file pattern with {level}")
    bench.add_argument("--levels", nargs="+", default=list(LOOP_LEVELS),
                       help="output levels of the records, as 10n or 1u")
    bench.add_argument("--frequency", default="frequency", help="frequency column")
    bench.add_argument("--real", default="gain_re", help="real part of the loop gain")
    bench.add_argument("--imag", default="gain_im", help="imaginary part of the loop gain")
    bench.set_defaults(run=loop)

    bench = benches.add_parser("asel", parents=[common, record], help="output through changes of alpha")
    bench.add_argument("--file", default=ASEL_FILE, help="data file pattern with {level}")
    bench.add_argument("--levels", nargs="+", default=list(ASEL_LEVELS),
                       help="input levels of the records, as 10n or 1u")
    bench.add_argument("--asel1", default="a1", help="ASEL1 pin voltage column")
    bench.add_argument("--asel0", default="a0", help="ASEL0 pin voltage column")
    bench.add_argument("--vdd", default="vdd", help="supply voltage column")
    bench.set_defaults(run=asel)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        figures = arguments.run(arguments, _run_folder(arguments))
        if not figures:
            raise ValueError("no figures were computed")
        for name, value in figures:
            if not math.isfinite(value):
                raise ValueError(f"{name} came out as {value}")
    except ValueError as error:
        print(f"seslog.post {arguments.bench}: {error}", file=sys.stderr)
        return 1

    # Figures are printed only after all of them were computed, so a failure
    # never leaves part of a result on stdout.
    for name, value in figures:
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
