"""Flatten the ROM netlist to list every npn13G2 and the nodes and currents a read bench saves."""

import argparse
import json
import pathlib

from drover.read import collector_current, default_probes, is_current_source, line_sources
from drover.waveform import MeasurementError

DEVICE = "npn13g2"
GLOBAL = {"0", "gnd"}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim"}


def logical_lines(text):
    """SPICE text as whole lines: comments dropped, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits_of(text):
    """Subcircuit name -> (ports, instance lines as lower-case tokens), from SPICE text."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            ports = [t for t in tokens[2:] if "=" not in t]
            subcircuits[current] = (ports, [])
        elif tokens[0].startswith(".ends"):
            current = None
        elif current and tokens[0].startswith("x"):
            subcircuits[current][1].append(tokens)
    return subcircuits


def top_instances(text):
    """Subcircuit instance lines of a deck's top level, outside .subckt and .control blocks."""
    instances = []
    depth = 0
    control = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word.startswith(".ends"):
            depth -= 1
        elif not control and depth == 0 and word.startswith("x"):
            instances.append(line)
    return instances


def read_subcircuits(paths):
    """Subcircuit name -> (ports, instance lines), from SPICE files with .subckt blocks."""
    subcircuits = {}
    for path in paths:
        subcircuits.update(subcircuits_of(pathlib.Path(path).read_text()))
    return subcircuits


def _split_instance(tokens):
    words = [t for t in tokens if "=" not in t]
    return words[0], words[1:-1], words[-1]


def device_instances(subcircuits, instance_line):
    """Every npn13G2 below the top instance as (path, [collector, base, emitter, ...], instance tokens)."""
    devices = []

    def walk(name, nodes, cell, tokens, prefix):
        path = f"{prefix}{name}"
        nodes = ["0" if node in GLOBAL else node for node in nodes]
        if cell == DEVICE:
            devices.append((path, nodes, tokens))
            return
        if cell in PASSIVES:
            return
        if cell not in subcircuits:
            raise KeyError(f"subcircuit {cell} of {path} is not defined")
        ports, children = subcircuits[cell]
        if len(ports) != len(nodes):
            raise ValueError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
        inner = dict(zip(ports, nodes))
        for child in children:
            child_name, child_nodes, child_cell = _split_instance(child)
            resolved = [node if node in GLOBAL else inner.get(node, f"{path}.{node}")
                        for node in child_nodes]
            walk(child_name, resolved, child_cell, child, f"{path}.")

    tokens = instance_line.lower().split()
    name, nodes, cell = _split_instance(tokens)
    walk(name, nodes, cell, tokens, "")
    return devices


def flatten(subcircuits, instance_line):
    """Every npn13G2 below the top instance as (path, collector node, base node, emitter node)."""
    return [(path, nodes[0], nodes[1], nodes[2]) for path, nodes, _ in device_instances(subcircuits, instance_line)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", required=True, help="instance line of the ROM as the bench writes it")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args()

    devices = flatten(read_subcircuits(args.netlists), args.top)
    probes = default_probes()
    try:
        sources = line_sources(devices, probes)
    except MeasurementError as error:
        parser.exit(1, f"drover.netlist: {error}\n")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "npn_nodes.json").write_text(json.dumps(devices, indent=0) + "\n")

    nodes = set()
    for group in ("address", "latch_input", "sense_input", "output"):
        for pair in probes[group]:
            nodes.update(pair)
    nodes.update(probes["clock"])
    # the select level against VBL, its settling after the column gate's edge, and delta between the lines
    nodes.update(probes["select"] + probes["column_gate"] + [probes["vbl"]])
    for columns in probes["lines"]:
        for pair in columns:
            nodes.update(pair)
    # Vce of every device; forward Vbc of every device but the current sources
    for _, collector, base, emitter in devices:
        nodes.update(node for node in (collector, emitter) if node != "0")
        if base != "0" and not is_current_source(base):
            nodes.add(base)
    currents = sorted(collector_current(device) for device in sources.values())
    saves = ([f".save v({node})" for node in sorted(nodes)] + [f".save {probes['supply']}"]
             + [f".save {current}" for current in currents])
    header = "* nodes and line-source currents saved by the read benches, written by drover.netlist; do not edit"
    (args.out / "read_saves.spice").write_text("\n".join([header] + saves) + "\n")
    counted = sum(is_current_source(base) for _, _, base, _ in devices)
    print(f"{len(devices)} npn13G2 ({counted} current sources), {len(nodes)} saved nodes, "
          f"{len(currents)} line-source currents")

if __name__ == "__main__":
    main()
