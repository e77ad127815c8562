#!/usr/bin/env python3
# ==============================================================================
# run_model.py  Block fit and model agreement bench of Seslog
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit                                     # noqa: E402
from seslog.measure import read_table                     # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

DECKS         = ROOT / "benches" / "model"
SOURCE        = ROOT / "model" / "seslog_model.va"
OSDI          = ROOT / "build" / "model" / "seslog_model.osdi"
MODEL_NAME    = "seslog_fitted"
INPUTS        = 10.0 ** (-8 + np.arange(7) / 3)        # A, 10 nA to 1 uA
CODES         = ((0, "1/4", 1), (1, "1/2", 2), (2, "1", 4))   # ASEL code, alpha, log slices
INPUT_MATCH   = 1e-6                                    # relative
TIMEOUT       = 900                                     # s, one ngspice run
SPICE_INIT    = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue")
FAILURE       = re.compile(r"^\s*error\b|aborted|no simulations run", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment and model build
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    values = {name: Path(os.environ[name]).resolve() for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    if not values["SIGNOFF_DIR"].is_dir():
        raise BenchError(f"SIGNOFF_DIR names no folder: {values['SIGNOFF_DIR']}")
    return values


def compile_model(source=SOURCE, target=OSDI):
    """Build the OSDI file when it is missing or older than the source."""
    if target.is_file() and target.stat().st_mtime >= source.stat().st_mtime:
        return target
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise BenchError("openvaf is not on PATH")
    target.parent.mkdir(parents=True, exist_ok=True)

    # Corners run in parallel, so each compiles to its own file and renames it into place;
    # a reader then never sees a half-written model.
    partial = target.with_name(f"{target.name}.{os.getpid()}")
    result = subprocess.run([compiler, str(source), "-o", str(partial)], capture_output=True, text=True,
                            timeout=TIMEOUT)
    if result.returncode != 0 or not partial.is_file():
        partial.unlink(missing_ok=True)
        raise BenchError(f"openvaf failed on {source}:\n{result.stdout}{result.stderr}")
    os.replace(partial, target)
    return target


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def expand(name, folder, tokens):
    """Write benches/model/NAME.sp into the run folder with its $TOKENS filled in."""
    text = (DECKS / f"{name}.sp").read_text()
    for token, value in tokens.items():
        text = text.replace(f"${token}", str(value))
    left = sorted(set(re.findall(r"\$[A-Z][A-Z_]+", text)))
    if left:
        raise BenchError(f"deck {name} has unfilled tokens: {' '.join(left)}")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def spice_init(folder):
    """An own .spiceinit for every deck of this bench.

    The decks run without the HSPICE compatibility mode (ngbehavior=hsa) that
    signoff's own .spiceinit sets, because under it nearly every point of the
    slice sweep falls back to gmin stepping and the bench runs 30 times longer.
    """
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    return init


def simulate(deck, outputs):
    """Run one deck in batch mode; fail on a non-zero exit, an error line or a missing output."""
    folder = deck.parent
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spiceinit"))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode} (see {log})")
    failures = [line.strip() for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
    if failures:
        raise BenchError(f"{deck.name}: {failures[0]} (see {log})")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"{deck.name}: wrote no {', '.join(missing)} (see {log})")


def model_card(parameters, path):
    lines = [f".model {MODEL_NAME} seslog_model"]
    lines += [f"+ {name}={parameters[name]:.10g}" for name in fit.MODEL_PARAMETERS]
    path.write_text("\n".join(lines) + "\n")
    return path


def transfer(folder, prefix):
    """Output current at the seven inputs for each ASEL code."""
    curves = []
    for code, _, _ in CODES:
        path = folder / f"{prefix}_asel{code}.txt"
        table = read_table(path, ["input", "output"])
        if table["input"].size != INPUTS.size or np.any(np.abs(table["input"] / INPUTS - 1) > INPUT_MATCH):
            raise BenchError(f"{path}: inputs are not the seven points of 10 nA to 1 uA")
        if np.any(table["output"] <= 0):
            raise BenchError(f"{path}: output current is not positive")
        curves.append(table["output"])
    return curves


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    paths = environment()
    folder = paths["SIGNOFF_DIR"]
    osdi = compile_model()
    spice_init(folder)
    tokens = {"SIGNOFF_HEADER": paths["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": paths["SIGNOFF_NETLIST"],
              "ROOT": ROOT, "OSDI": osdi, "MODEL_CARD": folder / "model_card.spice"}

    # block benches and the transistor macro
    outputs = {"pair": ["pair.txt"], "slice": [f"slice_on{count}.txt" for count in fit.SLICE_COUNTS],
               "mirrors": ["mirrors_bias.txt", "mirrors_input.txt", "mirrors_pin.txt", "mirrors_output.txt"],
               "macro": [f"macro_asel{code}.txt" for code, _, _ in CODES]}
    for name, files in outputs.items():
        simulate(expand(name, folder, tokens), files)

    # fit from the block benches alone
    parameters, quality = fit.fit_blocks(fit.read_blocks(folder))
    model_card(parameters, tokens["MODEL_CARD"])

    # model with the same stimuli and load
    simulate(expand("model", folder, tokens), [f"model_asel{code}.txt" for code, _, _ in CODES])
    transistor = transfer(folder, "macro")
    behavioural = transfer(folder, "model")

    # report
    print(f"{'alpha':>6} {'Iin (nA)':>10} {'macro (nA)':>12} {'model (nA)':>12} {'error (dB)':>11}")
    errors = []
    for (code, label, _), macro, model in zip(CODES, transistor, behavioural):
        for iin, reference, value in zip(INPUTS, macro, model):
            error = 20 * math.log10(value / reference)
            errors.append(error)
            print(f"{label:>6} {iin * 1e9:10.2f} {reference * 1e9:12.4f} {value * 1e9:12.4f} {error:+11.3f}")
    for error in errors:
        if not math.isfinite(error):
            raise BenchError("an error figure is not finite")
        print(f"error_db = {error:.6f}")
    for name in fit.MODEL_PARAMETERS:
        print(f"model_{name} = {parameters[name]:.6g}")
    for name, value in quality.items():
        print(f"fit_{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--compile"]:
            compile_model()
        else:
            main()
    except (BenchError, fit.FitError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)
