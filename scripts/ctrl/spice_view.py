#!/usr/bin/env python3
# ==============================================================================
# spice_view.py  SPICE view from a Yosys JSON netlist
# ==============================================================================

import argparse
import json
import os
import re
import sys

POWER_NETS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_PORTS = ["VDD", "VSS"]

# hilomap connects only the HI or the LO pin of a conb cell. The other tie
# output is left open and gets its own floating net.
OPEN_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}


class ViewError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def read_text(path, what):
    if not os.path.isfile(path):
        raise ViewError(f"{what} not found: {path}")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ViewError(f"cannot read {what} {path}: {error}")


def read_kit_ports(path):
    lines = []
    for raw in read_text(path, "kit SPICE").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not ports:
        raise ViewError(f"no .subckt found in kit SPICE {path}")
    return ports


def read_module(path, top):
    text = read_text(path, "netlist")
    try:
        netlist = json.loads(text)
    except json.JSONDecodeError as error:
        raise ViewError(f"netlist {path} is not valid JSON: {error}")
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict):
        raise ViewError(f"netlist {path} has no modules section")
    if top not in modules:
        raise ViewError(f"module {top} not in netlist {path}")
    module = modules[top]
    for section in ("ports", "cells"):
        if not isinstance(module.get(section), dict):
            raise ViewError(f"module {top} has no {section} section")
    return module


# ----------------------------------------------------------------------------
# Net naming
# ----------------------------------------------------------------------------

def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("$\\"))
    return name or "net"


def name_nets(module):
    names = {}
    taken = set(SUPPLY_PORTS)

    for port, info in module["ports"].items():
        if port in taken:
            raise ViewError(f"port {port} clashes with a supply port")
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise ViewError(f"port {port} is tied to constant '{bit}'; "
                                "map constants with hilomap")
            label = port if len(bits) == 1 else f"{port}_{index}"
            if bit in names:
                raise ViewError(f"ports {names[bit]} and {label} share one "
                                "net; a buffer cell is needed between them")
            names[bit] = label
            taken.add(label)

    # Public names first, so a hidden alias never wins
    netnames = sorted(module.get("netnames", {}).items(),
                      key=lambda item: item[1].get("hide_name", 0))
    for netname, info in netnames:
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = spice_name(netname if len(bits) == 1
                               else f"{netname}_{index}")
            while label in taken:
                label += "_"
            names[bit] = label
            taken.add(label)
    return names, taken


# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

def build_instances(module, kit_ports):
    names, taken = name_nets(module)
    drivers = {}
    loads = {}
    instances = []

    for number, (cell, info) in enumerate(module["cells"].items()):
        model = info.get("type", "")
        if model not in kit_ports:
            raise ViewError(f"cell {cell} has type {model}, which is not a "
                            "subcircuit in the kit SPICE")
        ports = kit_ports[model]
        connections = info.get("connections", {})
        directions = info.get("port_directions", {})

        for pin in connections:
            if pin not in ports:
                raise ViewError(f"pin {pin} of cell {cell} ({model}) is not "
                                f"in the kit port list {' '.join(ports)}")
            if pin in POWER_NETS:
                raise ViewError(f"power pin {pin} of cell {cell} is "
                                "connected in the netlist")

        instance = ("X" + spice_name(cell) if not info.get("hide_name")
                    else f"X_{number}_")
        while instance in taken:
            instance += "_"
        taken.add(instance)

        nodes = []
        for pin in ports:
            if pin in POWER_NETS:
                nodes.append(POWER_NETS[pin])
                continue
            if pin not in connections:
                if pin in OPEN_OUTPUTS.get(model, ()):
                    label = spice_name(f"{instance[1:]}_{pin}_open")
                    taken.add(label)
                    nodes.append(label)
                    continue
                raise ViewError(f"kit port {pin} of cell {cell} ({model}) is "
                                "not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise ViewError(f"pin {pin} of cell {cell} has {len(bits)} "
                                "bits, expected 1")
            bit = bits[0]
            if isinstance(bit, str):
                raise ViewError(f"pin {pin} of cell {cell} is tied to "
                                f"constant '{bit}'; map constants with "
                                "hilomap")
            if bit not in names:
                names[bit] = f"net_{bit}"
            if directions.get(pin) == "output":
                if bit in drivers:
                    raise ViewError(f"net {names[bit]} is driven by both "
                                    f"{drivers[bit]} and {cell}")
                drivers[bit] = cell
            else:
                loads.setdefault(bit, []).append(cell)
            nodes.append(names[bit])
        instances.append((instance, nodes, model))

    # Drivers
    for port, info in module["ports"].items():
        for bit in info.get("bits", []):
            if info.get("direction") == "input":
                if bit in drivers:
                    raise ViewError(f"input port {port} is driven by cell "
                                    f"{drivers[bit]}")
                drivers[bit] = port
            elif bit not in drivers:
                raise ViewError(f"output port {port} is not driven by a cell")
    for bit, cells in loads.items():
        if bit not in drivers:
            raise ViewError(f"net {names[bit]} has no driver "
                            f"(loads {' '.join(cells)})")
    if not instances:
        raise ViewError("module has no cells")
    return instances


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def write_view(path, top, module, instances, json_path):
    ports = SUPPLY_PORTS[:]
    for port, info in module["ports"].items():
        bits = info.get("bits", [])
        ports += [port] if len(bits) == 1 else \
            [f"{port}_{index}" for index in range(len(bits))]

    lines = [f"* Generated by scripts/ctrl/spice_view.py from {json_path}, "
             "do not edit",
             "* Cell subcircuits are not included, the simulator reads them "
             "from the PDK",
             "",
             f".subckt {top} {' '.join(ports)}"]
    width = max(len(instance) for instance, _, _ in instances)
    for instance, nodes, model in instances:
        lines.append(f"{instance:<{width}} {' '.join(nodes)} {model}")
    lines += [f".ends {top}", ""]

    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    partial = path + ".partial"
    with open(partial, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))
    os.replace(partial, path)


def main():
    pdk_root = os.environ.get("PDK_ROOT", "")
    default_kit = os.path.join(pdk_root, "sky130A", "libs.ref",
                               "sky130_fd_sc_hd", "spice",
                               "sky130_fd_sc_hd.spice")

    parser = argparse.ArgumentParser(
        description="Write the SPICE view of a Yosys JSON netlist.")
    parser.add_argument("--json", required=True, help="Yosys JSON netlist")
    parser.add_argument("--output", required=True, help="SPICE view to write")
    parser.add_argument("--kit-spice", default=default_kit,
                        help="standard cell SPICE of the PDK")
    parser.add_argument("--top", default="seslog_ctrl")
    args = parser.parse_args()

    try:
        if not pdk_root and args.kit_spice == default_kit:
            raise ViewError("PDK_ROOT is not set and --kit-spice not given")
        kit_ports = read_kit_ports(args.kit_spice)
        module = read_module(args.json, args.top)
        instances = build_instances(module, kit_ports)
        write_view(args.output, args.top, module, instances, args.json)
    except ViewError as error:
        print(f"spice_view.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
