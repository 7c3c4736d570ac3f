"""Figures of a read bench from its raw file."""

import argparse
import json
import os
import pathlib
import sys

import numpy as np

from drover.table import COLUMNS, PLANES, WORDS, bit, column_of
from drover.waveform import (MeasurementError, Waveforms, first_crossing, largest_magnitude, last_crossing,
                             mean_over, smallest, value_at, worst)

OUTPUT_SAMPLE = 0.75   # of a period after the clock edge that latched the read
SELECT_SETTLE = 60e-12  # after the select edge, where the select level is held to VBL
LINE_CURRENT = 0.6e-3   # design current of a line source

# An npn13G2 whose base is on one of these nodes is a current source: the bias lines VBS, VBSL, VSH and VBT,
# and the select lines, which are the line sources' bases. A name that is not in the netlist matches nothing.
SOURCE_BASES = frozenset(["xrom.vbs", "xrom.vbsl", "xrom.vsh", "xrom.vbt"]
                         + [f"xrom.sel{column}" for column in range(COLUMNS)])

# the VBIC device inside the kit's npn13G2 subcircuit
KIT_DEVICE = "qnpn13g2"


def default_probes(planes=PLANES):
    return {
        "address": [[f"a{k}", f"a{k}_n"] for k in range(6)],
        "clock": ["clk", "clk_n"],
        "latch_input": [[f"xrom.d{p}", f"xrom.d{p}_n"] for p in range(planes)],
        "sense_input": [[f"xrom.xplane{p}.dh", f"xrom.xplane{p}.dl"] for p in range(planes)],
        "output": [[f"q{p}", f"q{p}_n"] for p in range(planes)],
        "supply": "i(vcc)",
        "select": [f"xrom.sel{c}" for c in range(COLUMNS)],
        "column_gate": [f"xrom.xcolumns.n{c}" for c in range(COLUMNS)],
        "vbl": "xrom.xbias.vbl",
        # high and low line of each column of each plane
        "lines": [[[f"xrom.xplane{p}.h{c}", f"xrom.xplane{p}.l{c}"] for c in range(COLUMNS)] for p in range(planes)],
    }


def is_current_source(base):
    return base in SOURCE_BASES


def collector_current(device):
    """Save name of the collector current of an npn13G2, taken from the VBIC device inside the kit's subcircuit."""
    return f"@q.{device}.{KIT_DEVICE}[ic]"


def current_trace(device):
    """Raw-file name of that current: ngspice writes a device current save as i(...)."""
    return f"i({collector_current(device)})"


def load_devices(path):
    """npn13G2 list of drover.netlist: [path, collector, base, emitter] for each device."""
    try:
        devices = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the npn13G2 list: {error}") from error
    if not isinstance(devices, list) or not devices or not all(
            isinstance(device, list) and len(device) == 4 and all(isinstance(name, str) for name in device)
            for device in devices):
        raise MeasurementError(f"{path}: expected a list of [path, collector, base, emitter]; "
                               "a list without bases is from an older drover.netlist")
    return [tuple(device) for device in devices]


def line_sources(devices, probes):
    """The line source of every line: (plane, column, side) -> device, side 1 the high line and 0 the low one.

    A line source is the npn13G2 with its collector on the line and its base on the column's select line.
    """
    by_nodes = {}
    for name, collector, base, _ in devices:
        by_nodes.setdefault((collector, base), []).append(name)
    found = {}
    for plane, columns in enumerate(probes["lines"]):
        for column, pair in enumerate(columns):
            for side, line in zip((1, 0), pair):
                names = by_nodes.get((line, probes["select"][column]), [])
                if len(names) != 1:
                    raise MeasurementError(f"{line} has {len(names)} npn13G2 with the base on "
                                           f"{probes['select'][column]}, not one line source")
                found[(plane, column, side)] = names[0]
    return found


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
        found = first_crossing(waves.time, clock, 0.0, planned - period / 4, planned + period / 4, direction=1)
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


def measure(waves, plan, probes, vce_devices=None, table=None, margin_devices=None):
    """Figures of a read; Vce over vce_devices, and the margins of drover.read.margins over margin_devices."""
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
        swing, (lowest, _) = worst(item for item in swings if item[1][1] == plane)
        by_plane[plane] = {"access_ps": access * 1e12, "access_read": slowest,
                           "sense_swing_mv": -swing * 1e3, "swing_read": lowest}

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
    if margin_devices is not None:
        more, where = margins(waves, plan, probes, edges, margin_devices, table)
        figures.update(more)
        details.update(where)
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

    values = [(float(np.max(node(c) - node(e))), (name,)) for name, c, _, e in devices]
    value, key = worst(values)
    return value, key[0]


def counted_reads(plan):
    return range(plan["warmup"], len(plan["reads"]))


class Nodes:
    """Node voltages of a raw file, each read once; ground is 0 V."""

    def __init__(self, waves, keep=None):
        self.waves, self.keep, self.cache = waves, keep, {}

    def __call__(self, name):
        if name == "0":
            return 0.0
        if name not in self.cache:
            value = self.waves.voltage(name)
            self.cache[name] = value if self.keep is None else value[self.keep]
        return self.cache[name]


def select_error(waves, plan, probes, edges):
    """Selected column's select node minus VBL at each counted read's sampling edge.

    Returns the one of largest magnitude, signed, in volts, with (read, column).
    """
    reads, node = plan["reads"], Nodes(waves)
    vbl = node(probes["vbl"])
    errors = []
    for read in counted_reads(plan):
        column = column_of(reads[read])
        select = node(probes["select"][column])
        errors.append((value_at(waves.time, select - vbl, edges[read + 1]), (read, column)))
    return largest_magnitude(errors)


def select_edge(waves, plan, probes, edges, read):
    """Rise of the new column's gate for a read that changes column, through the midpoint of its levels at the
    previous read's sampling edge and at this read's, searched after this read's address edge."""
    reads = plan["reads"]
    column = column_of(reads[read])
    gate = waves.voltage(probes["column_gate"][column])
    before = value_at(waves.time, gate, edges[read])
    after = value_at(waves.time, gate, edges[read + 1])
    start = address_edge(waves, plan, probes, read)
    if after <= before:
        raise MeasurementError(f"read {read}: gate of column {column} ({probes['column_gate'][column]}) does not "
                               f"rise, {before:.4f} V before and {after:.4f} V at the sampling edge")
    found = first_crossing(waves.time, gate, (before + after) / 2, start, edges[read + 1], direction=1)
    if found is None:
        raise MeasurementError(f"read {read}: gate of column {column} does not rise through its midpoint "
                               f"between the address edge and the sampling edge")
    return found


def select_settling(waves, plan, probes, edges):
    """Selected column's select node minus VBL SELECT_SETTLE after the select edge of every counted read whose
    column differs from the previous read's.

    Returns the one of largest magnitude, signed, in volts, with (read, column), and the select edge of each read.
    """
    reads, node = plan["reads"], Nodes(waves)
    vbl = node(probes["vbl"])
    errors, when = [], {}
    for read in counted_reads(plan):
        column = column_of(reads[read])
        if column == column_of(reads[read - 1]):
            continue
        when[read] = select_edge(waves, plan, probes, edges, read)
        select = node(probes["select"][column])
        errors.append((value_at(waves.time, select - vbl, when[read] + SELECT_SETTLE), (read, column)))
    return largest_magnitude(errors), when


def line_current_spread(waves, plan, probes, edges, devices):
    """Collector current of both line sources of the selected column in every plane, at each counted read's
    sampling edge, against LINE_CURRENT.

    Returns the relative error of largest magnitude, signed, with (read, device).
    """
    reads = plan["reads"]
    sources = line_sources(devices, probes)
    cache = {}
    spread = []
    for read in counted_reads(plan):
        column = column_of(reads[read])
        for plane in range(len(probes["lines"])):
            for side in (1, 0):
                device = sources[(plane, column, side)]
                if device not in cache:
                    cache[device] = waves.trace(current_trace(device))
                current = value_at(waves.time, cache[device], edges[read + 1])
                spread.append(((current - LINE_CURRENT) / LINE_CURRENT, (read, device)))
    return largest_magnitude(spread)


def delta(waves, plan, probes, edges, table=None):
    """Selected cell's line minus the other line of the selected column, at each counted read's sampling edge in
    every plane: the high line is the cell's when the stored bit is 1, the low line when it is 0.

    Returns the smallest, in volts, with (read, plane).
    """
    reads, node = plan["reads"], Nodes(waves)
    deltas = []
    for plane, columns in enumerate(probes["lines"]):
        for read in counted_reads(plan):
            high, low = columns[column_of(reads[read])]
            cell, other = (high, low) if bit(reads[read], plane, table) else (low, high)
            deltas.append((value_at(waves.time, node(cell) - node(other), edges[read + 1]), (read, plane)))
    return smallest(deltas)


def vbc_max(waves, devices, start):
    """Largest forward base-collector voltage after start over the npn13G2 that are not current sources."""
    node = Nodes(waves, waves.time >= start)
    values = [(float(np.max(node(b) - node(c))), (name,)) for name, c, b, _ in devices if not is_current_source(b)]
    value, key = worst(values)
    return value, key[0]


def source_vce_min(waves, devices, start):
    """Smallest collector-emitter voltage after start over the npn13G2 that are current sources."""
    node = Nodes(waves, waves.time >= start)
    values = [(float(np.min(node(c) - node(e))), (name,)) for name, c, b, e in devices if is_current_source(b)]
    value, key = smallest(values)
    return value, key[0]


def q_swing(waves, plan, probes, edges, table=None):
    """Output q - q_n at the bit check's sampling instant, signed by the stored bit, so a wrong bit is negative.

    Returns the smallest over planes and counted reads, in volts, with (read, plane).
    """
    reads, period = plan["reads"], plan["period"]
    swings = []
    for plane, pair in enumerate(probes["output"]):
        output = differential(waves, pair)
        for read in counted_reads(plan):
            sign = 1 if bit(reads[read], plane, table) else -1
            when = edges[read + 1] + OUTPUT_SAMPLE * period
            swings.append((sign * value_at(waves.time, output, when), (read, plane)))
    return smallest(swings)


def margins(waves, plan, probes, edges, devices, table=None):
    """Select level and settling, line currents, delta, device voltages and output swing of the counted reads."""
    start = edges[plan["warmup"]]
    error, error_at = select_error(waves, plan, probes, edges)
    (settling, settling_at), select_edges = select_settling(waves, plan, probes, edges)
    spread, spread_at = line_current_spread(waves, plan, probes, edges, devices)
    lowest, delta_at = delta(waves, plan, probes, edges, table)
    vbc, vbc_device = vbc_max(waves, devices, start)
    vce, vce_device = source_vce_min(waves, devices, start)
    swing, swing_at = q_swing(waves, plan, probes, edges, table)
    figures = {
        "select_error_mv": error * 1e3,
        "select_settling_mv": settling * 1e3,
        "line_current_spread_pct": spread * 100,
        "delta_mv": lowest * 1e3,
        "vbc_max_v": vbc,
        "vbc_devices": sum(not is_current_source(base) for _, _, base, _ in devices),
        "source_vce_min_v": vce,
        "source_devices": sum(is_current_source(base) for _, _, base, _ in devices),
        "q_swing_mv": swing * 1e3,
    }
    details = {
        "select_error_at": error_at,
        "select_settling_at": settling_at,
        "select_edges": select_edges,
        "line_current_at": spread_at,
        "delta_at": delta_at,
        "worst_vbc_device": vbc_device,
        "worst_source_vce_device": vce_device,
        "q_swing_at": swing_at,
    }
    return figures, details


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="bench name, e.g. read4g")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--build", type=pathlib.Path, default=pathlib.Path("build"))
    parser.add_argument("--vce", action="store_true", help="also measure Vce of every npn13G2")
    parser.add_argument("--stimulus", help="stimulus the bench reads, default the bench name")
    parser.add_argument("--table", type=pathlib.Path, help="stored words to compare against, default the sine table")
    parser.add_argument("--margins", action="store_true",
                        help="also measure the select level and settling, line currents, delta, forward Vbc, "
                             "current-source Vce and output swing")
    parser.add_argument("--devices", type=pathlib.Path,
                        help="npn13G2 list for --vce and --margins, default build/spice/npn_nodes.json")
    args = parser.parse_args()

    raw = args.dir / f"{args.bench}.raw"
    plan = json.loads((args.build / "stim" / f"{args.stimulus or args.bench}.json").read_text())
    devices = None
    try:
        if args.vce or args.margins:
            devices = load_devices(args.devices or args.build / "spice" / "npn_nodes.json")
        table = None
        if args.table:
            name, table = load_table(args.table)
            print(f"stored words: {name}, from {args.table}")
        print(f"reading {raw}")
        waves = Waveforms(raw, stop=plan["stop"])
        figures, details = measure(waves, plan, default_probes(), devices if args.vce else None, table,
                                   devices if args.margins else None)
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
    if args.margins:
        read, column = details["select_error_at"]
        print(f"largest select error: read {read} (address {reads[read]}), column {column}")
        read, column = details["select_settling_at"]
        print(f"largest select settling error: read {read} ({reads[read - 1]} to {reads[read]}), column {column}, "
              f"select edge at {details['select_edges'][read] * 1e9:.4f} ns")
        read, device = details["line_current_at"]
        print(f"largest line current error: read {read} (address {reads[read]}), {device}")
        read, plane = details["delta_at"]
        print(f"smallest delta: read {read} (address {reads[read]}, column {column_of(reads[read])}), plane {plane}")
        print(f"largest forward Vbc: {details['worst_vbc_device']}")
        print(f"smallest current-source Vce: {details['worst_source_vce_device']}")
        read, plane = details["q_swing_at"]
        print(f"smallest output swing: read {read} (address {reads[read]}), plane {plane}")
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
