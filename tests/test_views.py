# ==============================================================================
# test_views.py  Macro pins in SPICE, symbol and Verilog stub
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "views"
SPICE = ROOT / "spice" / "seslog.spice"
SYMBOL = ROOT / "xschem" / "seslog.sym"
STUB = ROOT / "views" / "seslog.v"

PINS = ["VDD", "VSS", "IIN", "IREF", "IOUT", "EN", "ASEL1", "ASEL0"]
SYMBOL_DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IIN": "in", "IREF": "in",
                     "IOUT": "out", "EN": "in", "ASEL1": "in", "ASEL0": "in"}
STUB_DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IIN": "inout", "IREF": "inout",
                   "IOUT": "inout", "EN": "input", "ASEL1": "input", "ASEL0": "input"}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found in PATH")
    return path


def environment(name):
    value = os.environ.get(name)
    if not value:
        pytest.fail(f"{name} is not set")
    return value


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def spice_pins(text, cell="seslog"):
    """Port names of one subcircuit, in order."""
    cards = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not cards:
                raise ValueError("continuation without a card")
            cards[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            cards.append(line)

    found = [card.split() for card in cards
             if card.split()[0].lower() == ".subckt" and len(card.split()) > 1
             and card.split()[1].lower() == cell]
    if len(found) != 1:
        raise ValueError(f"expected one .subckt {cell}, found {len(found)}")
    ports = []
    for field in found[0][2:]:
        if "=" in field or field.lower().startswith("params:"):
            break
        ports.append(field)
    if not ports:
        raise ValueError(f".subckt {cell} has no ports")
    return ports


def symbol_pins(text):
    """(name, direction) of every pin box of an xschem symbol, in file order."""
    if not text.startswith("v {xschem version="):
        raise ValueError("not an xschem file")
    header = re.search(r"^K \{(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    if header is None:
        raise ValueError("no K block")
    if not re.search(r"^type=subcircuit$", header.group(1), re.MULTILINE):
        raise ValueError("symbol type is not subcircuit")
    if 'format="@name @pinlist @symname"' not in header.group(1):
        raise ValueError("format does not list the pins in box order")

    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        match = re.fullmatch(r"B 5 (?:-?[\d.]+ ){4}\{(.*)\}", line)
        if match is None:
            raise ValueError(f"unreadable pin box: {line}")
        fields = dict(item.split("=", 1) for item in match.group(1).split() if "=" in item)
        if "name" not in fields or fields.get("dir") not in ("in", "out", "inout"):
            raise ValueError(f"pin box without name or direction: {line}")
        pins.append((fields["name"], fields["dir"]))
    if not pins:
        raise ValueError("symbol has no pins")
    return pins


def verilog_pins(text, module="seslog"):
    """(name, direction) of the ANSI port list of one module, in order."""
    code = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    code = re.sub(r"//[^\n]*", " ", code)
    code = re.sub(r"\(\*.*?\*\)", " ", code, flags=re.DOTALL)
    headers = re.findall(rf"\bmodule\s+{module}\s*\((.*?)\)\s*;", code, re.DOTALL)
    if len(headers) != 1:
        raise ValueError(f"expected one module {module}, found {len(headers)}")

    pins = []
    for declaration in headers[0].split(","):
        match = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+)?(\w+)\s*", declaration)
        if match is None:
            raise ValueError(f"unreadable port declaration: {declaration.strip()!r}")
        pins.append((match.group(2), match.group(1)))
    return pins


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare_pins(reference, other, label):
    """Differences in pin names and order against the SPICE ports, as text lines."""
    problems = []
    for name in reference:
        if name not in other:
            problems.append(f"{label}: {name} missing")
    for name in dict.fromkeys(other):
        if name not in reference:
            problems.append(f"{label}: {name} not in the SPICE ports")
        elif other.count(name) > 1:
            problems.append(f"{label}: {name} repeated")
    if not problems and other != reference:
        problems.append(f"{label}: order {' '.join(other)} differs from {' '.join(reference)}")
    return problems


# ----------------------------------------------------------------------------
# Views of the macro
# ----------------------------------------------------------------------------

def test_spice_ports():
    assert spice_pins(read(SPICE)) == PINS


def test_views_agree():
    reference = spice_pins(read(SPICE))
    symbol = [name for name, _ in symbol_pins(read(SYMBOL))]
    stub = [name for name, _ in verilog_pins(read(STUB))]
    assert compare_pins(reference, symbol, "symbol") == []
    assert compare_pins(reference, stub, "stub") == []


def test_directions():
    assert dict(symbol_pins(read(SYMBOL))) == SYMBOL_DIRECTIONS
    assert dict(verilog_pins(read(STUB))) == STUB_DIRECTIONS


def test_symbol_netlists_instance(tmp_path):
    # Each pin is tied to a port of the scratch schematic, because xschem
    # exits with 10 on an undriven net.
    port_symbols = {"in": "ipin", "out": "opin", "inout": "iopin"}
    boxes = [line.split() for line in read(SYMBOL).splitlines() if line.startswith("B 5 ")]
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}",
             "S {}", "E {}", f"C {{{SYMBOL}}} 0 0 0 0 {{name=X1}}"]
    for index, ((name, direction), box) in enumerate(zip(symbol_pins(read(SYMBOL)), boxes)):
        x = (float(box[2]) + float(box[4])) / 2
        y = (float(box[3]) + float(box[5])) / 2
        lines.append(f"C {{devices/{port_symbols[direction]}.sym}} {x:g} {y:g} 0 0 "
                     f"{{name=p{index + 1} lab=N_{name}}}")
    schematic = tmp_path / "place.sch"
    schematic.write_text("\n".join(lines) + "\n")

    (Path.home() / ".xschem").mkdir(exist_ok=True)
    rcfile = Path(environment("PDK_ROOT"), "sky130A", "libs.tech", "xschem", "xschemrc")
    result = subprocess.run(
        [tool("xschem"), "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
         "--rcfile", str(rcfile), "-o", str(tmp_path), "-N", "place.spice", str(schematic)],
        capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = read(tmp_path / "place.spice")
    instances = [line.split() for line in netlist.splitlines() if line.startswith("X1 ")]
    assert instances == [["X1"] + [f"N_{name}" for name in PINS] + ["seslog"]]
    assert ".subckt seslog " not in netlist


@pytest.mark.parametrize("command", [
    ["iverilog", "-g2012", "-Wall", "-o", "{out}/stub.vvp", "{stub}"],
    ["verilator", "--lint-only", "{stub}"],
])
def test_stub_compiles(command, tmp_path):
    arguments = [part.format(out=tmp_path, stub=STUB) for part in command]
    arguments[0] = tool(arguments[0])
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=60,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower()


# ----------------------------------------------------------------------------
# Faulty views
# ----------------------------------------------------------------------------

def test_swapped_symbol_pin_fails():
    swapped = [name for name, _ in symbol_pins(read(CASES / "seslog_swapped.sym"))]
    assert compare_pins(PINS, swapped, "symbol") == [
        "symbol: order VDD VSS IIN IREF IOUT EN ASEL0 ASEL1 differs from "
        "VDD VSS IIN IREF IOUT EN ASEL1 ASEL0"]


def test_swapped_stub_pin_fails():
    swapped = [name for name, _ in verilog_pins(read(CASES / "seslog_swapped.v"))]
    assert len(compare_pins(PINS, swapped, "stub")) == 1


def test_missing_stub_pin_fails():
    missing = [name for name, _ in verilog_pins(read(CASES / "seslog_missing.v"))]
    assert compare_pins(PINS, missing, "stub") == ["stub: ASEL0 missing"]


def test_extra_and_repeated_pins_fail():
    assert compare_pins(PINS, PINS + ["VC"], "stub") == ["stub: VC not in the SPICE ports"]
    assert compare_pins(PINS, PINS + ["EN"], "stub") == ["stub: EN repeated"]


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read(tmp_path / "absent.sym")
    binary = tmp_path / "binary.v"
    binary.write_bytes(b"\xff\xfe\x00module")
    with pytest.raises(ValueError, match="cannot read"):
        read(binary)


@pytest.mark.parametrize("text, message", [
    ("* no subcircuit\n.end\n", "expected one .subckt seslog, found 0"),
    (".subckt seslog VDD VSS\n.ends\n.subckt seslog VDD\n.ends\n", "found 2"),
    ("+ VDD\n", "continuation without a card"),
    (".subckt seslog\n.ends\n", "has no ports"),
])
def test_spice_parsing_is_strict(text, message):
    with pytest.raises(ValueError, match=message):
        spice_pins(text)


def test_symbol_parsing_is_strict():
    text = read(SYMBOL)
    with pytest.raises(ValueError, match="without name or direction"):
        symbol_pins(text.replace("{name=EN dir=in}", "{dir=in}"))
    with pytest.raises(ValueError, match="without name or direction"):
        symbol_pins(text.replace("{name=EN dir=in}", "{name=EN}"))
    with pytest.raises(ValueError, match="not subcircuit"):
        symbol_pins(text.replace("type=subcircuit", "type=primitive"))
    with pytest.raises(ValueError, match="box order"):
        symbol_pins(text.replace("@pinlist", "@@VDD"))
    with pytest.raises(ValueError, match="not an xschem file"):
        symbol_pins("")


def test_verilog_parsing_is_strict():
    text = read(STUB)
    with pytest.raises(ValueError, match="unreadable port declaration"):
        verilog_pins(text.replace("input  wire EN", "input  wire [1:0] EN"))
    with pytest.raises(ValueError, match="found 0"):
        verilog_pins(text.replace("module seslog", "module seslog_core"))
