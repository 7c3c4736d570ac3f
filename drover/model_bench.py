"""Model bench: block runs, the real-number model, and the worst transitions on transistors."""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from drover.planes import netlist_loads
from drover.model_table import table_include
from drover.spice_run import SpiceError, bench_setup, run_deck
from drover.read import access_of, address_edge, clock_edges, differential, settled_swing
from drover.stimulus import read_sequence, stimulus_netlist, timing
from drover.table import COLUMNS, PLANES, ROWS, bit, column_of, row_of
from drover.waveform import MeasurementError, Waveforms, first_crossing, value_at

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = 4e9
WARMUP = 2

# Block runs read plane 0 on transitions apart from the comparison, so the model is never fitted to the
# transitions it is judged on. Every read changes bit 0. The steps are both (from an idle line held high by the
# old word line, the old column's line left floating), column, row, both (old column's line lifted), column
# and row, and no column is read again within three reads, so every new column starts from its idle level.
CHARACTERISE = [0, 35, 28, 25, 9, 2, 5, 13]
# The comparison starts with the 63 to 0 step, the worst transition of the 4 GHz read at every corner.
COMPARE = [62, 63, 0, 7, 0, 8, 3, 44]

AC_FREQUENCY = 1e9


class BenchError(RuntimeError):
    pass


def step_kind(before, after):
    row = row_of(before) != row_of(after)
    column = column_of(before) != column_of(after)
    return "both" if row and column else "row" if row else "column" if column else None


def falling_line(address, plane):
    """Line of the addressed column opposite the addressed cell: 'h' or 'l'."""
    return "l" if bit(address, plane) else "h"


def idle_high(before, after, plane):
    """The old word line has a cell on the new falling line, which therefore idles one step higher."""
    return falling_line(ROWS * row_of(before) + column_of(after), plane) != falling_line(after, plane)


def floating(before, after, plane):
    """The old column's pulled-down line has no cell on the new word line to lift it."""
    if column_of(before) == column_of(after):
        return False
    return falling_line(ROWS * row_of(after) + column_of(before), plane) == falling_line(before, plane)


# ngspice runs

def run_spice(folder, name, deck):
    """Run one deck in folder and return its log; any error fails the bench."""
    print(f"model: running {name}", flush=True)
    try:
        return run_deck(folder, name, deck)
    except SpiceError as error:
        raise BenchError(str(error)) from error


def deck_head(title, header, netlist):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            "vcc vcc 0 {vdd}\niref vcc iref {iref}\nrref vcc iref 1meg\n")


def decoders():
    return (f".include {ROOT}/spice/row_decoder.spice\n.include {ROOT}/spice/column_decoder.spice\n"
            "xbias iref vbs vbsl vref vpu vsa vsh nrep srep vcc 0 bias\n"
            "xreplica nrep srep vsh vbs vcc 0 cs_driver\n"
            + "".join(f"xbuffer{k} a{k} a{k}_n b{k} b{k}_n vbs vcc 0 addr_buffer\n" for k in range(6))
            + "xrows b3 b3_n b4 b4_n b5 b5_n " + " ".join(f"wl{k}" for k in range(ROWS))
            + " vref vbs vcc 0 row_decoder\n"
            + "xcolumns b0 b0_n b1 b1_n b2 b2_n " + " ".join(f"sel{k}" for k in range(COLUMNS))
            + " vsh vref vbs vcc 0 column_decoder\n")


def output_load(pairs):
    """One DAC switch pair with its tail and 20 fF on each latch output."""
    lines = []
    for index, (q, q_n) in enumerate(pairs):
        lines += [f"xdac{index}p vcc {q} dac{index} 0 npn13G2", f"xdac{index}n vcc {q_n} dac{index} 0 npn13G2",
                  f"rdac{index} dac{index} 0 {{(vdd-0.85)/0.6m}}", f"cload{index}p {q} 0 20f",
                  f"cload{index}n {q_n} 0 20f"]
    latches = " ".join(f"v({q})={{vdd}} v({q_n})={{vdd-0.3}}" for q, q_n in pairs)
    return "\n".join(lines) + f"\n.nodeset {latches}\n"


def transient(plan, raw, saves):
    return (".save " + " ".join(saves) + "\n.control\nset num_threads=1\n"
            f"tran 2p {plan['stop'] * 1e12:.1f}p\nwrite {raw}\n.endc\n.end\n")


def decode_saves():
    nodes = ["clk", "clk_n"] + [f"a{k}" for k in range(6)] + [f"a{k}_n" for k in range(6)]
    nodes += [f"b{k}" for k in range(6)] + [f"b{k}_n" for k in range(6)]
    nodes += [f"xrows.n{k}" for k in range(ROWS)] + [f"xcolumns.n{k}" for k in range(COLUMNS)]
    nodes += [f"wl{k}" for k in range(ROWS)] + [f"sel{k}" for k in range(COLUMNS)]
    return nodes


# block run: plane 0 driven by the real decoders

def plane_deck(header, netlist, plan):
    pins = " ".join(f"pwl{k}" for k in range(ROWS)) + " " + " ".join(f"psel{k}" for k in range(COLUMNS))
    deck = deck_head("model bench: plane 0 with its decoders", header, netlist) + decoders()
    deck += "".join(f"vwl{k} wl{k} pwl{k} 0\n" for k in range(ROWS))
    deck += "".join(f"vsel{k} sel{k} psel{k} 0\n" for k in range(COLUMNS))
    deck += ("xrail rail vbs vcc 0 array_rail\n"
             f"xplane {pins} vpu vsa rail vbs d d_n vcc 0 plane0\n"
             "xclock clk clk_n ck ck_n vbs vcc 0 clock_buffer\n"
             "xlatch d d_n ck ck_n q q_n vbsl vcc 0 latch\n")
    deck += output_load([("q", "q_n")])
    deck += stimulus_netlist(plan)
    nodes = decode_saves() + ["d", "d_n", "vpu", "rail", "xplane.dh", "xplane.dl"]
    nodes += [f"xplane.{side}{column}" for column in range(COLUMNS) for side in "hl"]
    currents = [f"i(vwl{k})" for k in range(ROWS)] + [f"i(vsel{k})" for k in range(COLUMNS)]
    return deck + transient(plan, "plane.raw", [f"v({node})" for node in nodes] + currents)


def decode_crossings(waves, plan, read):
    """Times of the address pin, buffer, NOR3 and driver crossings of one read."""
    reads, time = plan["reads"], waves.time
    before, after = reads[read - 1], reads[read]
    start = plan["address_times"][read] - plan["period"] / 4
    stop = plan["edges"][read + 1]
    probes = {"address": [[f"a{k}", f"a{k}_n"] for k in range(6)]}
    times = {"pin": address_edge(waves, plan, probes, read)}

    def crossing(signal, name):
        found = first_crossing(time, signal, 0.0, start, stop)
        if found is None:
            raise MeasurementError(f"read {read} ({before} to {after}): no {name} crossing")
        return found

    changed = [k for k in range(6) if (before ^ after) >> k & 1]
    times["buffer"] = min(crossing(differential(waves, (f"b{k}", f"b{k}_n")), f"buffer {k}") for k in changed)
    if row_of(before) != row_of(after):
        old, new = row_of(before), row_of(after)
        times["nor3_row"] = crossing(waves.voltage(f"xrows.n{new}") - waves.voltage(f"xrows.n{old}"), "row NOR3")
        times["word"] = crossing(waves.voltage(f"wl{new}") - waves.voltage(f"wl{old}"), "word line")
    if column_of(before) != column_of(after):
        old, new = column_of(before), column_of(after)
        times["nor3_column"] = crossing(waves.voltage(f"xcolumns.n{new}") - waves.voltage(f"xcolumns.n{old}"),
                                        "column NOR3")
        times["select"] = crossing(waves.voltage(f"sel{new}") - waves.voltage(f"sel{old}"), "select")
    return times


def latch_access(time, signal, settled, stored, start, stop):
    """Last crossing of half the settled latch input in [start, stop], as the read benches take it."""
    sign = 1 if stored else -1
    found = access_of(time, signal, sign * settled / 2, start, stop, sign)
    if found is None:
        raise MeasurementError(f"no latch input crossing from {start * 1e9:.3f} ns")
    return found


def charge_capacitance(waves, current, node, start, stop):
    """Charge into a pin over [start, stop] divided by its voltage step, in fF."""
    time = waves.time
    keep = (time >= start) & (time <= stop)
    charge = np.trapezoid(waves.trace(current)[keep], time[keep])
    step = value_at(time, waves.voltage(node), stop) - value_at(time, waves.voltage(node), start)
    if abs(step) < 0.05:
        raise MeasurementError(f"{node} moves only {step * 1e3:.1f} mV")
    return charge / step * 1e15


def measure_plane(waves, plan):
    """Each read's plane delay and falling-line step, the pin loads, and the settled levels of the plane run."""
    reads, time = plan["reads"], waves.time
    latch_input = differential(waves, ("d", "d_n"))
    edges = clock_edges(waves, plan, {"clock": ["clk", "clk_n"]})
    settled = settled_swing(time, latch_input, edges, range(plan["warmup"], len(reads)))
    records = []
    loads = {"word": [], "select": []}
    for read in range(plan["warmup"], len(reads)):
        before, after = reads[read - 1], reads[read]
        if bit(before, 0) == bit(after, 0):
            raise MeasurementError(f"read {read} ({before} to {after}) does not change bit 0")
        kind = step_kind(before, after)
        times = decode_crossings(waves, plan, read)
        drive = max(times[name] for name in ("word", "select") if name in times)
        latch = times["pin"] + latch_access(time, latch_input, settled, bit(after, 0), times["pin"],
                                            edges[read + 1])

        # falling line, and the pin charge of the rising word line and select
        start, stop = plan["address_times"][read] - plan["period"] / 4, plan["edges"][read + 1]
        line = waves.voltage(f"xplane.{falling_line(after, 0)}{column_of(after)}")
        step = value_at(time, line, start) - value_at(time, line, stop)
        records.append({"kind": kind, "before": before, "after": after, "delay": latch - drive, "step": step})
        if kind != "column":
            row = row_of(after)
            loads["word"].append(charge_capacitance(waves, f"i(vwl{row})", f"wl{row}", start, stop))
        if kind != "row":
            column = column_of(after)
            loads["select"].append(charge_capacitance(waves, f"i(vsel{column})", f"sel{column}", start, stop))

    # settled levels of the last read, for the cell runs
    last, end = reads[-1], plan["edges"][len(reads)]
    unselected = (row_of(last) + 1) % ROWS
    column = column_of(last)
    settle = {
        "word_selected": value_at(time, waves.voltage(f"wl{row_of(last)}"), end),
        "word_unselected": value_at(time, waves.voltage(f"wl{unselected}"), end),
        "select_on": value_at(time, waves.voltage(f"sel{column}"), end),
        "line_low": value_at(time, waves.voltage(f"xplane.{falling_line(last, 0)}{column}"), end),
        "rail": value_at(time, waves.voltage("rail"), end),
        "vpu": value_at(time, waves.voltage("vpu"), end),
        "data": value_at(time, waves.voltage("xplane.dh"), end),
    }
    return records, {key: float(np.mean(value)) for key, value in loads.items()}, settle


def mean_of(records, name, test):
    values = [record[name] for record in records if test(record)]
    if not values:
        raise BenchError(f"no characterising read for {name}")
    return float(np.mean(values))


def line_steps(records):
    """Falling-line step of a row step, of a column from its idle level, and from an idle level held high."""
    return {
        "dv_row": mean_of(records, "step", lambda r: r["kind"] == "row"),
        "dv_low": mean_of(records, "step", lambda r: r["kind"] != "row" and not idle_high(r["before"], r["after"], 0)),
        "dv_high": mean_of(records, "step", lambda r: r["kind"] != "row" and idle_high(r["before"], r["after"], 0)),
    }


# block run: one cell, one pull-up and one line source at the plane's levels

def cells_deck(header, netlist, settle, levels):
    low = settle["line_low"]
    row_mid = low + levels["dv_row"] / 2
    column_mid = low + levels["dv_low"] / 2
    return deck_head("model bench: cell, pull-up and line source", header, netlist) + f"""\
vword word 0 {settle['word_unselected']:.6f}
vrail rail 0 {settle['rail']:.6f}
vpu vpu 0 {settle['vpu']:.6f}
vdata data 0 {settle['data']:.6f}
vselect select 0 {settle['select_on']:.6f}
vrow_line row_line 0 dc {row_mid:.6f} ac 1
vcolumn_line column_line 0 dc {column_mid:.6f} ac 1
vpullup_line pullup_line 0 dc {low:.6f} ac 1
vsource_line source_line 0 dc {low:.6f} ac 1
vleak_line leak_line 0 dc {low:.6f}
xcell_row word row_line rail 0 rom_cell
xcell_column word column_line rail 0 rom_cell
xcell_leak word leak_line rail 0 rom_cell
xpullup vpu pullup_line data 0 pullup
xsource select source_line 0 line_source
.control
set num_threads=1
op
let source_current = -i(vsource_line)
let leak_current = i(vleak_line)
echo "i_on_ma = $&source_current"
echo "i_cell_off_ma = $&leak_current"
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let omega = 2*pi*{AC_FREQUENCY:g}
let c_row = -imag(i(vrow_line))/omega
let c_column = -imag(i(vcolumn_line))/omega
let c_pullup = -imag(i(vpullup_line))/omega
let c_source = -imag(i(vsource_line))/omega
echo "c_cell_row = $&c_row"
echo "c_cell_column = $&c_column"
echo "c_pullup = $&c_pullup"
echo "c_source = $&c_source"
.endc
.end
"""


def read_echoes(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)", log, re.M)
        if len(found) != 1:
            raise BenchError(f"cell run printed {len(found)} values of {name}")
        values[name] = float(found[0])
    return values


# block run: the decoders into the lumped pin loads of three planes

def decode_deck(header, netlist, plan, loads):
    deck = deck_head("model bench: decoders into three planes' pin loads", header, netlist) + decoders()
    deck += "".join(f"cplanes_wl{k} wl{k} 0 {3 * loads['word']:.2f}f\n" for k in range(ROWS))
    deck += "".join(f"cplanes_sel{k} sel{k} 0 {3 * loads['select']:.2f}f\n" for k in range(COLUMNS))
    deck += stimulus_netlist(plan)
    return deck + transient(plan, "decode.raw", [f"v({node})" for node in decode_saves()])


def measure_decode(waves, plan):
    stages = {name: [] for name in ("buffer", "nor3_row", "word", "nor3_column", "select")}
    for read in range(plan["warmup"], len(plan["reads"])):
        times = decode_crossings(waves, plan, read)
        stages["buffer"].append(times["buffer"] - times["pin"])
        if "word" in times:
            stages["nor3_row"].append(times["nor3_row"] - times["buffer"])
            stages["word"].append(times["word"] - times["nor3_row"])
        if "select" in times:
            stages["nor3_column"].append(times["nor3_column"] - times["buffer"])
            stages["select"].append(times["select"] - times["nor3_column"])
    return {name: float(np.mean(values)) for name, values in stages.items()}


# the whole ROM on the comparison transitions

def rom_deck(header, netlist, plan):
    deck = deck_head("model bench: whole ROM on the comparison transitions", header, netlist)
    deck += (f".include {ROOT}/spice/row_decoder.spice\n.include {ROOT}/spice/column_decoder.spice\n"
             f".include {ROOT}/build/spice/plane1.spice\n.include {ROOT}/build/spice/plane2.spice\n"
             f".include {ROOT}/spice/rom.spice\n"
             "xrom a0 a0_n a1 a1_n a2 a2_n a3 a3_n a4 a4_n a5 a5_n clk clk_n q0 q0_n q1 q1_n q2 q2_n "
             "iref vcc 0 rom\n")
    deck += output_load([(f"q{p}", f"q{p}_n") for p in range(PLANES)])
    deck += stimulus_netlist(plan)
    nodes = ["clk", "clk_n"] + [f"a{k}" for k in range(6)] + [f"a{k}_n" for k in range(6)]
    nodes += [f"xrom.d{p}" for p in range(PLANES)] + [f"xrom.d{p}_n" for p in range(PLANES)]
    nodes += [f"q{p}" for p in range(PLANES)] + [f"q{p}_n" for p in range(PLANES)]
    return deck + transient(plan, "rom.raw", [f"v({node})" for node in nodes])


def measure_rom(waves, plan):
    """Access of every read and plane whose bit changes, and the latched bit errors."""
    reads, time = plan["reads"], waves.time
    probes = {"address": [[f"a{k}", f"a{k}_n"] for k in range(6)], "clock": ["clk", "clk_n"]}
    edges = clock_edges(waves, plan, probes)
    access, errors = {}, 0
    for plane in range(PLANES):
        signal = differential(waves, (f"xrom.d{plane}", f"xrom.d{plane}_n"))
        output = differential(waves, (f"q{plane}", f"q{plane}_n"))
        settled = settled_swing(time, signal, edges, range(plan["warmup"], len(reads)))
        for read in range(plan["warmup"], len(reads)):
            when = edges[read + 1] + 0.75 * plan["period"]
            errors += (value_at(time, output, when) > 0) != bool(bit(reads[read], plane))
            if bit(reads[read - 1], plane) == bit(reads[read], plane):
                continue
            start = address_edge(waves, plan, probes, read)
            access[(read, plane)] = latch_access(time, signal, settled, bit(reads[read], plane), start,
                                                 edges[read + 1])
    return access, errors


# the model in Verilator

def line_capacitances(netlist):
    """Wire capacitance of every bit line, in fF: plane 0 from its extraction, planes 1 and 2 as written."""
    text = pathlib.Path(netlist).read_text()
    block = re.search(r"^\.subckt plane0 .*?^\.ends", text, re.M | re.S | re.I)
    if block is None:
        raise BenchError(f"{netlist}: no extracted plane0")
    extracted = {}
    for line in block.group(0).splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc":
            for net in words[1:3]:
                extracted[net.lower()] = extracted.get(net.lower(), 0.0) + float(words[3]) * 1e15
    wires = {}
    for column in range(COLUMNS):
        for side in "hl":
            net = f"{side}{column}"
            if net not in extracted:
                raise BenchError(f"{netlist}: the extracted plane0 has no capacitance on {net}")
            wires[(0, column, side)] = extracted[net]
    for plane in (1, 2):
        load = netlist_loads(ROOT / "build" / "spice" / f"plane{plane}.spice")["bit line"]
        for column in range(COLUMNS):
            for side in "hl":
                wires[(plane, column, side)] = load
    return wires


def model_parameters(decode, wire_share, cells, levels, sense, wires):
    """Parameter file of the model; sense holds t_sense_row, t_sense_column and t_tail in ps."""
    values = {
        "t_buffer_ps": decode["buffer"],
        "t_nor3_row_ps": decode["nor3_row"],
        "t_nor3_column_ps": decode["nor3_column"],
        "t_word_ps": decode["word"] * (1 - wire_share["word"]),
        "t_select_ps": decode["select"] * (1 - wire_share["select"]),
        "t_wire_word_ps": decode["word"] * wire_share["word"],
        "t_wire_select_ps": decode["select"] * wire_share["select"],
        "c_cell_row_ff": cells["c_cell_row"],
        "c_cell_column_ff": cells["c_cell_column"],
        "i_on_ma": cells["i_on_ma"],
        "i_cell_off_ma": cells["i_cell_off_ma"],
        "dv_row_v": levels["dv_row"],
        "dv_low_v": levels["dv_low"],
        "dv_high_v": levels["dv_high"],
    }
    values.update({f"{name}_ps": value for name, value in sense.items()})
    for (plane, column, side), wire in wires.items():
        values[f"c_line_ff.{plane}.{column}.{0 if side == 'l' else 1}"] = \
            wire + cells["c_pullup"] + cells["c_source"]
    return values


def bit_line_delay(parameters, plane, before, after):
    """t_p = C_bit dV / (I_on - I_off) of the falling line, in ps, as the model computes it."""
    kind = step_kind(before, after)
    column, side = column_of(after), falling_line(after, plane)
    cells = sum(1 for row in range(ROWS) if falling_line(ROWS * row + column, plane) != side)
    cell = parameters["c_cell_row_ff" if kind == "row" else "c_cell_column_ff"]
    line = parameters[f"c_line_ff.{plane}.{column}.{0 if side == 'l' else 1}"]
    dv = parameters["dv_row_v" if kind == "row" else "dv_high_v" if idle_high(before, after, plane) else "dv_low_v"]
    return (cells * cell + line) * dv / (parameters["i_on_ma"] - cells * parameters["i_cell_off_ma"])


def run_model(folder, parameters, plan):
    """Replay the reads of a plan through the model in Verilator; access of each read and plane, in ps."""
    (folder / "model_parameters.txt").write_text("".join(f"{name} {value:.6g}\n" for name, value in parameters.items()))
    (folder / "model_reads.txt").write_text(
        "".join(f"{time * 1e12:.3f} {address}\n" for time, address in zip(plan["address_times"], plan["reads"])))
    build = folder / "verilator"
    if not (build / "replay").exists():
        build.mkdir(parents=True, exist_ok=True)
        (build / "drover_rom_table.svh").write_text(table_include())
        print("model: building the model in Verilator", flush=True)
        result = subprocess.run(["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-ZERODLY",
                                 f"-I{build}", "--top-module", "replay", "-Mdir", str(build), "-o", "replay",
                                 str(ROOT / "model" / "drover_rom.sv"), str(ROOT / "model" / "replay.sv")],
                                capture_output=True, text=True)
        (folder / "verilator.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"verilator failed, see {folder / 'verilator.log'}")
    result = subprocess.run([str(build / "replay"), f"+drover_parameters={folder / 'model_parameters.txt'}",
                             f"+reads={folder / 'model_reads.txt'}", f"+period_ps={plan['period'] * 1e12:.3f}",
                             f"+first_edge_ps={plan['start'] * 1e12:.3f}", "+drover_report"],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        raise BenchError(f"model run failed: {' '.join(lines[-2:])[:300]}")
    # match the model's reads to the plan's in order: the first address may raise no event
    reads = plan["reads"]
    access, latched, read = {}, {}, 1
    for line in result.stdout.splitlines():
        found = re.match(r"drover_rom read \d+: (\d+) to (\d+), access_ps (\S+) (\S+) (\S+)", line)
        if found and read < len(reads) and (int(found.group(1)), int(found.group(2))) == tuple(reads[read - 1:read + 1]):
            for plane in range(PLANES):
                access[(read, plane)] = float(found.group(3 + plane))
            read += 1
        found = re.match(r"replay edge (\d+) q (\d+)", line)
        if found:
            latched[int(found.group(1))] = int(found.group(2))
    if read != len(reads) or len(latched) != len(reads) + 1:
        raise BenchError(f"model run reported {read - 1} reads and {len(latched)} edges for {len(reads) - 1} reads")
    errors = sum(1 for read in range(plan["warmup"], len(plan["reads"])) for plane in range(PLANES)
                 if (latched[read + 1] >> plane & 1) != bit(plan["reads"][read], plane))
    return access, errors


def main():
    setup = bench_setup("model", __doc__)
    if setup is None:
        return 1
    header, netlist, folder = setup
    characterise = timing(FREQUENCY, CHARACTERISE, WARMUP)
    compare = timing(FREQUENCY, COMPARE, WARMUP)
    sweep = timing(FREQUENCY)

    try:
        # plane 0 with its decoders
        run_spice(folder, "plane", plane_deck(header, netlist, characterise))
        waves = Waveforms(folder / "plane.raw", stop=characterise["stop"])
        records, loads, settle = measure_plane(waves, characterise)
        levels = line_steps(records)
        print(f"model: plane pin loads {loads['word']:.1f} fF per word line, {loads['select']:.1f} fF per select")

        # cell, pull-up and line source
        log = run_spice(folder, "cells", cells_deck(header, netlist, settle, levels))
        cells = read_echoes(log, ["i_on_ma", "i_cell_off_ma", "c_cell_row", "c_cell_column", "c_pullup", "c_source"])
        cells["i_on_ma"] *= 1e3
        cells["i_cell_off_ma"] *= 1e3
        for name in ("c_cell_row", "c_cell_column", "c_pullup", "c_source"):
            cells[name] *= 1e15

        # decoders into three planes
        run_spice(folder, "decode", decode_deck(header, netlist, characterise, loads))
        decode = {name: value * 1e12 for name, value in
                  measure_decode(Waveforms(folder / "decode.raw", stop=characterise["stop"]), characterise).items()}
        wire_share = {"word": 33.0 / (33.0 + 3 * loads["word"]), "select": 33.0 / (33.0 + 3 * loads["select"])}

        # pull-up and sense: the plane delay less the bit-line term of the same reads
        wires = line_capacitances(netlist)
        sense = {"t_sense_row": 0.0, "t_sense_column": 0.0, "t_tail": 0.0}
        parameters = model_parameters(decode, wire_share, cells, levels, sense, wires)
        for record in records:
            record["rest"] = record["delay"] * 1e12 - bit_line_delay(parameters, 0, record["before"], record["after"])
            record["floating"] = floating(record["before"], record["after"], 0)
        sense["t_sense_row"] = mean_of(records, "rest", lambda r: r["kind"] == "row")
        sense["t_sense_column"] = mean_of(records, "rest", lambda r: r["kind"] != "row" and not r["floating"])
        sense["t_tail"] = mean_of(records, "rest", lambda r: r["floating"]) - sense["t_sense_column"]
        parameters = model_parameters(decode, wire_share, cells, levels, sense, wires)

        # whole ROM on the comparison transitions
        run_spice(folder, "rom", rom_deck(header, netlist, compare))
        transistors, rom_errors = measure_rom(Waveforms(folder / "rom.raw", stop=compare["stop"]), compare)

        # model on the same transitions and on the whole sweep
        modelled, _ = run_model(folder, parameters, compare)
        swept, sweep_errors = run_model(folder, parameters, sweep)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"model: failed: {error}")
        return 1

    # report
    for name, value in parameters.items():
        if not name.startswith("c_line_ff"):
            print(f"parameter {name} {value:.4g}")
    reads = compare["reads"]
    rows = ["before,after,plane,transistors_ps,model_ps"]
    for (read, plane), measured in sorted(transistors.items()):
        print(f"transition {reads[read - 1]} to {reads[read]}, plane {plane}: transistors {measured * 1e12:.1f} ps, "
              f"model {modelled[(read, plane)]:.1f} ps")
        rows.append(f"{reads[read - 1]},{reads[read]},{plane},{measured * 1e12:.2f},{modelled[(read, plane)]:.2f}")
    (folder / "model_transitions.csv").write_text("\n".join(rows) + "\n")
    measured, (read, plane) = max((value, key) for key, value in transistors.items())
    before, after = reads[read - 1], reads[read]
    model_access = modelled[(read, plane)]
    print(f"worst transition: {before} to {after}, plane {plane}")

    # stages of the model on the worst transition
    kind = step_kind(before, after)
    row_path = parameters["t_nor3_row_ps"] + parameters["t_word_ps"] + parameters["t_wire_word_ps"]
    column_path = parameters["t_nor3_column_ps"] + parameters["t_select_ps"] + parameters["t_wire_select_ps"]
    decode = parameters["t_buffer_ps"] + (row_path if kind == "row" else column_path if kind == "column"
                                          else max(row_path, column_path))
    sense = parameters["t_sense_row_ps"] if kind == "row" else parameters["t_sense_column_ps"] + (
        parameters["t_tail_ps"] if floating(before, after, plane) else 0.0)
    print(f"model_decode_ps = {decode:.6g}")
    print(f"model_bit_line_ps = {bit_line_delay(parameters, plane, before, after):.6g}")
    print(f"model_sense_ps = {sense:.6g}")
    print(f"rom_bit_errors = {rom_errors}")
    print(f"rom_access_ps = {measured * 1e12:.6g}")
    print(f"model_access_ps = {model_access:.6g}")
    print(f"access_error_ps = {abs(model_access - measured * 1e12):.6g}")
    print(f"model_sweep_access_ps = {max(swept.values()):.6g}")
    print(f"model_sweep_bit_errors = {sweep_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
