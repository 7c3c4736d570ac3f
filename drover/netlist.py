"""Flatten the ROM netlist to list every npn13G2 and the nodes a read bench saves."""

import argparse
import json
import pathlib

from drover.read import default_probes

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


def read_subcircuits(paths):
    """Subcircuit name -> (ports, instance lines), from SPICE files with .subckt blocks."""
    subcircuits = {}
    for path in paths:
        subcircuits.update(subcircuits_of(pathlib.Path(path).read_text()))
    return subcircuits


def _split_instance(tokens):
    words = [t for t in tokens if "=" not in t]
    return words[0], words[1:-1], words[-1]


def flatten(subcircuits, instance_line):
    """Every npn13G2 below the top instance as (path, collector node, emitter node)."""
    devices = []

    def walk(name, nodes, cell, prefix):
        path = f"{prefix}{name}"
        nodes = ["0" if node in GLOBAL else node for node in nodes]
        if cell == DEVICE:
            devices.append((path, nodes[0], nodes[2]))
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
            walk(child_name, resolved, child_cell, f"{path}.")

    name, nodes, cell = _split_instance(instance_line.lower().split())
    walk(name, nodes, cell, "")
    return devices


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", required=True, help="instance line of the ROM as the bench writes it")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args()

    devices = flatten(read_subcircuits(args.netlists), args.top)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "npn_nodes.json").write_text(json.dumps(devices, indent=0) + "\n")

    probes = default_probes()
    nodes = set()
    for group in ("address", "latch_input", "sense_input", "output"):
        for pair in probes[group]:
            nodes.update(pair)
    nodes.update(probes["clock"])
    for _, collector, emitter in devices:
        nodes.update(node for node in (collector, emitter) if node != "0")
    saves = [f".save v({node})" for node in sorted(nodes)] + [f".save {probes['supply']}"]
    header = "* nodes saved by the read benches, written by drover.netlist; do not edit"
    (args.out / "read_saves.spice").write_text("\n".join([header] + saves) + "\n")
    print(f"{len(devices)} npn13G2, {len(nodes)} saved nodes")


if __name__ == "__main__":
    main()
