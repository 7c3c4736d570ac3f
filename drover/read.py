"""Figures of a read bench from its raw file."""

import argparse
import json
import os
import pathlib
import sys

import numpy as np

from drover.table import PLANES, WORDS, bit
from drover.waveform import (MeasurementError, Waveforms, first_crossing, last_crossing,
                             mean_over, value_at, worst)

OUTPUT_SAMPLE = 0.75   # of a period after the clock edge that latched the read


def default_probes(planes=PLANES):
    return {
        "address": [[f"a{k}", f"a{k}_n"] for k in range(6)],
        "clock": ["clk", "clk_n"],
        "latch_input": [[f"xrom.d{p}", f"xrom.d{p}_n"] for p in range(planes)],
        "sense_input": [[f"xrom.xplane{p}.dh", f"xrom.xplane{p}.dl"] for p in range(planes)],
        "output": [[f"q{p}", f"q{p}_n"] for p in range(planes)],
        "supply": "i(vcc)",
    }


def load_table(path):
    """Stored words from a JSON file holding {"name": ..., "words": [64 words]}."""
    try:
        content = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the stored words: {error}") from error
    words = content.get("words") if isinstance(content, dict) else None
    if not isinstance(words, list) or len(words) != WORDS:
        raise MeasurementError(f"{path}: expected a list of {WORDS} stored words")
    if not all(isinstance(word, int) and 0 <= word < 2 ** PLANES for word in words):
        raise MeasurementError(f"{path}: every stored word must be an integer from 0 to {2 ** PLANES - 1}")
    return content.get("name", str(path)), words


def differential(waves, pair):
    return waves.voltage(pair[0]) - waves.voltage(pair[1])


def clock_edges(waves, plan, probes):
    """Measured rising edges of CLK - CLK_N at the pins, one near each planned edge."""
    clock = differential(waves, probes["clock"])
    period = plan["period"]
    edges = []
    for planned in plan["edges"]:
        found = first_crossing(waves.time, clock, 0.0, planned - period / 4, planned + period / 4)
        if found is None:
            raise MeasurementError(f"no rising clock edge near {planned * 1e9:.3f} ns")
        edges.append(found)
    return edges


def address_edge(waves, plan, probes, read):
    """50 % point of the first address pin that changes for this read."""
    reads = plan["reads"]
    planned = plan["address_times"][read]
    period = plan["period"]
    changed = [k for k in range(len(probes["address"]))
               if (reads[read] >> k) & 1 != (reads[read - 1] >> k) & 1]
    times = []
    for k in changed:
        signal = differential(waves, probes["address"][k])
        found = first_crossing(waves.time, signal, 0.0, planned - period / 4, planned + period / 4)
        if found is None:
            raise MeasurementError(f"address bit {k} does not switch near {planned * 1e9:.3f} ns")
        times.append(found)
    return min(times) if times else None


def access_of(time, signal, threshold, start, stop, sign):
    """Last crossing of threshold in [start, stop], or stop when the signal ends on the wrong side."""
    end = value_at(time, signal, stop)
    if sign * (end - threshold) < 0:
        return stop - start
    crossing = last_crossing(time, signal, threshold, start, stop)
    return None if crossing is None else crossing - start


def settled_swing(time, signal, edges, counted):
    """Median size of a latch input at the sampling edges of the counted reads."""
    return float(np.median([abs(value_at(time, signal, edges[read + 1])) for read in counted]))


def measure(waves, plan, probes, vce_devices=None, table=None):
    reads = plan["reads"]
    first = plan["warmup"]
    period = plan["period"]
    edges = clock_edges(waves, plan, probes)
    time = waves.time
    planes = len(probes["latch_input"])
    counted = range(first, len(reads))

    # latched bits
    errors = []
    for plane in range(planes):
        output = differential(waves, probes["output"][plane])
        for read in counted:
            when = edges[read + 1] + OUTPUT_SAMPLE * period
            latched = 1 if value_at(time, output, when) > 0 else 0
            if latched != bit(reads[read], plane, table):
                errors.append((read, plane))

    # latch input: settled swing and access
    accesses = []
    by_transition = {}
    for plane in range(planes):
        signal = differential(waves, probes["latch_input"][plane])
        settled = settled_swing(time, signal, edges, counted)
        for read in counted:
            start = address_edge(waves, plan, probes, read)
            if start is None:
                continue
            sign = 1 if bit(reads[read], plane, table) else -1
            access = access_of(time, signal, sign * settled / 2, start, edges[read + 1], sign)
            if access is not None:
                accesses.append((access, (read, plane)))
                by_transition[read] = max(by_transition.get(read, 0.0), access)

    # sense input swing at the sampling edge, signed by the stored bit
    swings = []
    for plane in range(planes):
        signal = differential(waves, probes["sense_input"][plane])
        for read in counted:
            sign = 1 if bit(reads[read], plane, table) else -1
            swings.append((-sign * value_at(time, signal, edges[read + 1]), (read, plane)))

    # find the worst access and smallest swing of each plane
    by_plane = {}
    for plane in range(planes):
        access, (slowest, _) = worst(item for item in accesses if item[1][1] == plane)
        swing, (smallest, _) = worst(item for item in swings if item[1][1] == plane)
        by_plane[plane] = {"access_ps": access * 1e12, "access_read": slowest,
                           "sense_swing_mv": -swing * 1e3, "swing_read": smallest}

    changing = [read for read in counted
                if any(bit(reads[read], p, table) != bit(reads[read - 1], p, table) for p in range(planes))]
    spread = [by_transition[read] for read in changing if read in by_transition]

    window = (edges[first], edges[len(reads)])
    supply = -mean_over(time, waves.trace(probes["supply"]), *window)

    figures = {
        "bit_errors": len(errors),
        "access_ps": worst(accesses)[0] * 1e12,
        "access_spread_ps": (max(spread) - min(spread)) * 1e12 if spread else 0.0,
        "sense_swing_mv": -worst(swings)[0] * 1e3,
        "supply_ma": supply * 1e3,
    }
    details = {
        "errors": errors,
        "worst_access": worst(accesses)[1],
        "worst_swing": worst(swings)[1],
        "access_by_transition": by_transition,
        "by_plane": by_plane,
    }
    if vce_devices is not None:
        vce, device = vce_max(waves, vce_devices, window[0])
        figures["vce_max_v"] = vce
        figures["vce_devices"] = len(vce_devices)
        details["worst_vce_device"] = device
    return figures, details


def vce_max(waves, devices, start):
    """Largest collector-emitter voltage over the listed npn13G2 after start."""
    keep = waves.time >= start
    cache = {}

    def node(name):
        if name == "0":
            return 0.0
        if name not in cache:
            cache[name] = waves.voltage(name)[keep]
        return cache[name]

    values = [(float(np.max(node(c) - node(e))), (name,)) for name, c, e in devices]
    value, key = worst(values)
    return value, key[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="bench name, e.g. read4g")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--build", type=pathlib.Path, default=pathlib.Path("build"))
    parser.add_argument("--vce", action="store_true", help="also measure Vce of every npn13G2")
    parser.add_argument("--stimulus", help="stimulus the bench reads, default the bench name")
    parser.add_argument("--table", type=pathlib.Path, help="stored words to compare against, default the sine table")
    parser.add_argument("--devices", type=pathlib.Path, help="npn13G2 list for --vce, default build/spice/npn_nodes.json")
    args = parser.parse_args()

    raw = args.dir / f"{args.bench}.raw"
    plan = json.loads((args.build / "stim" / f"{args.stimulus or args.bench}.json").read_text())
    devices = None
    if args.vce:
        devices = json.loads((args.devices or args.build / "spice" / "npn_nodes.json").read_text())
    try:
        table = None
        if args.table:
            name, table = load_table(args.table)
            print(f"stored words: {name}, from {args.table}")
        print(f"reading {raw}")
        waves = Waveforms(raw, stop=plan["stop"])
        figures, details = measure(waves, plan, default_probes(), devices, table)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"measurement failed: {error}")
        return 1

    reads = plan["reads"]
    read, plane = details["worst_access"]
    print(f"worst access: read {read} ({reads[read - 1]} to {reads[read]}), plane {plane}")
    read, plane = details["worst_swing"]
    print(f"smallest sense swing: read {read} (address {reads[read]}), plane {plane}")
    for plane, worst_of in details["by_plane"].items():
        read, low = worst_of["access_read"], worst_of["swing_read"]
        print(f"plane {plane}: worst access {worst_of['access_ps']:.2f} ps, read {read} "
              f"({reads[read - 1]} to {reads[read]}); smallest sense swing {worst_of['sense_swing_mv']:.2f} mV, "
              f"read {low} (address {reads[low]})")
    if "worst_vce_device" in details:
        print(f"largest Vce: {details['worst_vce_device']}")
    for read, plane in details["errors"]:
        print(f"bit error: read {read}, address {reads[read]}, plane {plane}")
    started = args.dir / "run.sp"
    if started.exists():
        print(f"run_seconds = {raw.stat().st_mtime - started.stat().st_mtime:.0f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
