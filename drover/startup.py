"""Largest npn13G2 collector-emitter voltage of a bench while its supply is within the specified range."""

import argparse
import os
import pathlib
import sys

import numpy as np

from drover.netlist import flatten, read_subcircuits, subcircuits_of, top_instances
from drover.read import Nodes
from drover.waveform import MeasurementError, Waveforms, worst

# supply range of the specification
VCC_LOW = 2.375
VCC_HIGH = 2.625
SUPPLY = "vcc"


def deck_devices(text, subcircuits):
    """Every npn13G2 of a deck as (path, collector, base, emitter)."""
    known = dict(subcircuits)
    known.update(subcircuits_of(text))
    devices = []
    for line in top_instances(text):
        devices.extend(flatten(known, line))
    if not devices:
        raise MeasurementError("the deck has no npn13G2")
    return devices


def in_range(vcc, low=VCC_LOW, high=VCC_HIGH):
    """Samples where the supply is within the specified range, to 1 uV."""
    return (vcc >= low - 1e-6) & (vcc <= high + 1e-6)


def vce_in_range(waves, devices, supply=SUPPLY):
    """Largest Vce over the samples with the supply in range: (volts, device, time)."""
    keep = in_range(waves.voltage(supply))
    if not np.any(keep):
        raise MeasurementError(f"v({supply}) is never within {VCC_LOW} to {VCC_HIGH} V")
    time, node = waves.time[keep], Nodes(waves, keep)

    candidates = []
    for name, collector, _, emitter in devices:
        vce = node(collector) - node(emitter)
        index = int(np.argmax(vce))
        candidates.append((float(vce[index]), (name, float(time[index]))))
    value, (device, when) = worst(candidates)
    return value, device, when


def saved_nodes(devices, supply=SUPPLY):
    nodes = {supply}
    for _, collector, _, emitter in devices:
        nodes.update(node for node in (collector, emitter) if node != "0")
    return sorted(nodes)


def write_saves(deck, netlists, out):
    devices = deck_devices(pathlib.Path(deck).read_text(), read_subcircuits(netlists))
    header = f"* collector and emitter nodes of every npn13G2 of {deck}, written by drover.startup; do not edit"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([header] + [f".save v({node})" for node in saved_nodes(devices)]) + "\n")
    print(f"{out}: {len(devices)} npn13G2")


def measure_run(folder, bench):
    """Vce figure of one run folder of signoff: its deck run.sp with cells.spice, and the raw file BENCH.raw."""
    deck = (folder / "run.sp").read_text()
    devices = deck_devices(deck, subcircuits_of((folder / "cells.spice").read_text()))
    waves = Waveforms(folder / f"{bench}.raw")
    return len(devices), vce_in_range(waves, devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="+",
                        help="the bench whose run folder to measure (servo), or with --saves the deck and the "
                             "netlists it instantiates")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--saves", type=pathlib.Path, help="write the .save lines of the deck to this file")
    args = parser.parse_args()

    try:
        if args.saves:
            if len(args.names) < 2:
                parser.error("--saves needs the deck and its netlists")
            write_saves(args.names[0], args.names[1:], args.saves)
            return 0
        if len(args.names) != 1:
            parser.error("name one bench")
        bench = args.names[0]
        print(f"measuring Vce of {args.dir / 'run.sp'} with the supply within {VCC_LOW} to {VCC_HIGH} V")
        count, (value, device, when) = measure_run(args.dir, bench)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"measurement failed: {error}")
        return 1
    print(f"largest Vce in range: {device} at {when * 1e9:.1f} ns, over {count} npn13G2")
    print(f"{bench}_vce_max_v = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
