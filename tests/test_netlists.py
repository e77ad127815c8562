# ==============================================================================
# test_netlists.py  Leaf cell netlists against the reference
# ==============================================================================

import ast
import math
import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests" / "cases" / "netlists" / "cells_reference.spice"
CELLS = ["seslog_logcell", "seslog_inmirror", "seslog_outstage", "seslog_bias", "seslog_start",
         "seslog_por", "seslog_hold"]

SIZE_KEYS = ("W", "L", "nf", "MF")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found in PATH")
    return path


# ----------------------------------------------------------------------------
# SPICE parsing
# ----------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                         r"(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(expression, params):
    """Value of a plain number or of a quoted parameter expression."""
    text = expression.strip().strip("'\"")
    try:
        return number(text)
    except ValueError:
        pass

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in params:
                raise ValueError(f"unknown parameter {node.id} in {text!r}")
            return evaluate(params[node.id], {})
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            operators = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                         ast.Mult: lambda: left * right, ast.Div: lambda: left / right}
            for kind, apply in operators.items():
                if isinstance(node.op, kind):
                    return apply()
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id == "int" and len(node.args) == 1 and not node.keywords):
            return float(math.trunc(walk(node.args[0])))
        raise ValueError(f"unsupported expression {text!r}")

    return walk(ast.parse(text, mode="eval"))


def logical_lines(text):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {line_number}: continuation without a card")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((line_number, line))
    return lines


def parse_device(fields):
    name = fields[0]
    positional = [f for f in fields[1:] if "=" not in f]
    params = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
    first_param = next((i for i, f in enumerate(fields) if "=" in f), len(fields))
    if len(positional) != first_param - 1:
        raise ValueError(f"{name}: positional field after a parameter")
    prefix = name[0].upper()
    if prefix == "X":
        if len(positional) < 2:
            raise ValueError(f"{name}: no nodes or model")
        return {"name": name, "nodes": positional[:-1], "model": positional[-1],
                "params": params}
    if prefix == "C":
        if len(positional) != 3:
            raise ValueError(f"{name}: a capacitor needs two nodes and a value")
        return {"name": name, "nodes": positional[:2], "model": "capacitor",
                "value": number(positional[2]), "params": params}
    raise ValueError(f"{name}: unexpected device type")


def parse_netlist(text):
    """Subcircuits of a netlist as {name: {"ports": [...], "devices": {...}}}."""
    cells = {}
    current = None
    for line_number, line in logical_lines(text):
        try:
            fields = shlex.split(line)
        except ValueError as error:
            raise ValueError(f"line {line_number}: {error}") from None
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"line {line_number}: nested .subckt")
            current = {"ports": fields[2:], "devices": {}}
            cells[fields[1]] = current
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"line {line_number}: .ends without .subckt")
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif current is not None and not keyword.startswith("."):
            try:
                device = parse_device(fields)
            except ValueError as error:
                raise ValueError(f"line {line_number}: {error}") from None
            if device["name"] in current["devices"]:
                raise ValueError(f"line {line_number}: {device['name']} repeated")
            current["devices"][device["name"]] = device
        else:
            raise ValueError(f"line {line_number}: unparsed line: {line}")
    if current is not None:
        raise ValueError("missing .ends")
    return cells


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def same(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-30)


def compare(reference, generated):
    """Every difference between two parsed subcircuits, as text lines."""
    problems = []
    if generated["ports"] != reference["ports"]:
        problems.append(f"ports {generated['ports']} differ from {reference['ports']}")

    expected, found = reference["devices"], generated["devices"]
    for name in sorted(set(expected) - set(found)):
        problems.append(f"{name}: missing")
    for name in sorted(set(found) - set(expected)):
        problems.append(f"{name}: not in the reference")

    for name in sorted(set(expected) & set(found)):
        want, have = expected[name], found[name]
        if have["nodes"] != want["nodes"]:
            problems.append(f"{name}: nodes {have['nodes']} differ from {want['nodes']}")
        if have["model"] != want["model"]:
            problems.append(f"{name}: model {have['model']} differs from {want['model']}")
        if "value" in want and not same(have["value"], want["value"]):
            problems.append(f"{name}: value {have['value']:g} differs from {want['value']:g}")
        for key in SIZE_KEYS:
            if key not in want["params"] and key not in have["params"]:
                continue
            if key not in want["params"] or key not in have["params"]:
                problems.append(f"{name}: {key} given on one side only")
                continue
            if not same(evaluate(have["params"][key], have["params"]),
                        evaluate(want["params"][key], want["params"])):
                problems.append(f"{name}: {key}={have['params'][key]} differs "
                                f"from {want['params'][key]}")
    return problems


def multiplicity_problems(generated):
    problems = []
    for name, device in sorted(generated["devices"].items()):
        for key in ("m", "mult"):
            if key in device["params"]:
                value = evaluate(device["params"][key], device["params"])
                if value != 1:
                    problems.append(f"{name}: {key}={device['params'][key]}")
    return problems


def junction_problems(generated):
    problems = []
    for name, device in sorted(generated["devices"].items()):
        if "fet" not in device["model"]:
            continue
        for key in JUNCTION_KEYS:
            if key not in device["params"]:
                problems.append(f"{name}: no {key}")
                continue
            value = evaluate(device["params"][key], device["params"])
            if not value > 0:
                problems.append(f"{name}: {key} evaluates to {value:g}")
    return problems


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def reference():
    if not REFERENCE.is_file():
        pytest.fail(f"reference netlist missing: {REFERENCE}")
    cells = parse_netlist(REFERENCE.read_text())
    assert sorted(cells) == sorted(CELLS), f"reference holds {sorted(cells)}"
    return cells


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    tool("xschem")
    out = tmp_path_factory.mktemp("xschem")
    result = subprocess.run(
        [tool("make"), "-f", "mk/xschem.mk", "xschem", f"XSCHEM_OUT={out}",
         f"PDK_ROOT={pdk_root}"],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = {}
    for cell in CELLS:
        path = out / f"{cell}.spice"
        assert path.is_file(), f"make did not write {path}"
        parsed = parse_netlist(path.read_text())
        assert list(parsed) == [cell], f"{path} holds {list(parsed)}"
        cells[cell] = parsed[cell]
    return cells


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_matches_reference(cell, reference, netlists):
    problems = compare(reference[cell], netlists[cell])
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("cell", CELLS)
def test_single_instances(cell, netlists):
    problems = multiplicity_problems(netlists[cell])
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("cell", CELLS)
def test_junction_areas(cell, netlists):
    problems = junction_problems(netlists[cell])
    assert not problems, "\n".join(problems)


# Comparison self-test on a changed copy of the reference
def test_compare_reports_each_difference(reference):
    text = REFERENCE.read_text()
    changed = (text.replace("XMM2 N2 IIN VDD VDD", "XMM2 N2 N1 VDD VDD")
                   .replace("XMC2 OUT VCPO N2 VDD sky130_fd_pr__pfet_01v8_lvt W=20",
                            "XMC2 OUT VCPO N2 VDD sky130_fd_pr__pfet_01v8_lvt W=10")
                   .replace("CN2 N2 VSS 5f", "CN2 N2 VSS 6f")
                   .replace("XMSP VCPO ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 "
                            "ad=0.29",
                            "XMSP VCPO ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 "
                            "ad=0"))
    changed = re.sub(r"^XMSN .*$\n", "", changed, flags=re.M)
    changed = changed.replace(".subckt seslog_inmirror VDD VSS IIN OUT VCP ON",
                              ".subckt seslog_inmirror VDD VSS IIN OUT ON VCP")
    changed = re.sub(r"(^XMM1 .*) m=1$", r"\1 m=2", changed, flags=re.M)
    generated = parse_netlist(changed)["seslog_inmirror"]

    problems = compare(reference["seslog_inmirror"], generated)
    assert len(problems) == 5, problems
    assert problems[0].startswith("ports")
    for expected in ("XMSN: missing", "XMM2: nodes", "XMC2: W=10", "CN2: value"):
        assert any(p.startswith(expected) for p in problems), (expected, problems)
    assert multiplicity_problems(generated) == ["XMM1: m=2"]
    assert junction_problems(generated) == ["XMSP: ad evaluates to 0"]


def test_parser_rejects_unknown_lines():
    with pytest.raises(ValueError, match="unparsed"):
        parse_netlist(".subckt a X Y\n.param w=1\n.ends\n")
    with pytest.raises(ValueError, match="unexpected device"):
        parse_netlist(".subckt a X Y\nR1 X Y 1k\n.ends\n")
    with pytest.raises(ValueError, match="missing .ends"):
        parse_netlist(".subckt a X Y\nC1 X Y 1f\n")
