"""Column bench: the plane column read of benches/column.sp, started from its own operating point.

The deck is run as it stands, with the npn13G2 self-heating of the kit on every device. Only its start differs
from a plain deck run. At any temperature other than the model's 27 C, the first Newton iteration of an
npn13G2 whose thermal node has no start value meets a NaN in the self-heating temperature limiter (one device at
85 C, 0.8 V on its base, shows it; a .nodeset of its thermal node removes it). The operating point of this
netlist (646 npn13G2) is then left to gmin stepping alone, which failed in 8 of 30 mismatch samples at slow_hot.
Each start solver alone also leaves a few samples without an operating point (doc/notes/column-operating-point.md),
which is why the start run has two.
So the bench starts in two runs:

1. the same netlist with self-heating switched off (selft=0 on every npn13G2), operating point only, first with
   the default solver and, where that fails, with KLU (no transient operating point in this run, so a
   failing solver ends after its gmin and source stepping). It writes every node voltage and each device's
   dissipated power.
2. the deck itself, self-heating on, with a .nodeset of every node from run 1 and of every device's thermal node
   at its power times its thermal resistance (the kit's rth = 3.26 k * (4 / Nx)^0.9 K/W), and a gmin of 1e-10 S
   (0.1 nA at 1 V across each junction) for the gmin stepping that some samples still need.

A .nodeset is only a start for the Newton iterations, and the figures come from run 2 alone; run 1 makes none.
Any ngspice error, a missing power or node, or a missing figure fails the bench.
"""

import pathlib
import re
import sys

from drover.netlist import DEVICE, device_instances, subcircuits_of, top_instances
from drover.spice_run import SpiceError, bench_setup, run_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "column.sp"
# solvers of the start run, in this order; a start that fails with one goes on with the next
SOLVERS = ["sparse", "klu"]
FIGURES = ["column_sense_swing_mv", "column_bitline_delta_mv", "column_out_swing_mv", "column_row_step_ps",
           "column_col_step_ps", "column_vce_max_v", "column_pullup_vbc_max_v", "column_sense_vbc_max_v"]


class BenchError(RuntimeError):
    pass


def thermal_resistance(nx):
    """rth of npn13G2 in K/W, as the kit's model card writes it for selft=1."""
    return 3.26e3 * (4.0 / nx) ** 0.9


def deck_body():
    """benches/column.sp without its title line, with $ROOT resolved."""
    lines = DECK.read_text().splitlines()
    return "\n".join(lines[1:]).replace("$ROOT", str(ROOT)) + "\n"


def instance_nx(tokens):
    for token in tokens:
        if token.startswith("nx="):
            return float(token[3:])
    return 1.0


def devices(netlist_text, body):
    """Every npn13G2 of the bench as (path, Nx), from the cell netlist, the included levels and the deck."""
    subcircuits = subcircuits_of(netlist_text)
    for match in re.finditer(r"^\.include\s+(\S+)", body, flags=re.M | re.I):
        subcircuits.update(subcircuits_of(pathlib.Path(match.group(1)).read_text()))
    subcircuits.update(subcircuits_of(body))
    found = []
    try:
        for line in top_instances(body):
            found.extend((path, instance_nx(tokens)) for path, _, tokens in device_instances(subcircuits, line))
    except (KeyError, ValueError) as error:
        raise BenchError(f"column: {error}") from error
    return found


def without_self_heating(text):
    """Every npn13G2 instance line with selft=0 added."""
    out = []
    for line in text.splitlines():
        tokens = line.lower().split()
        if tokens and tokens[0].startswith("x") and DEVICE in [t for t in tokens if "=" not in t][-1:]:
            line = line + " selft=0"
        out.append(line)
    return "\n".join(out) + "\n"


def run_spice(folder, name, deck):
    try:
        return run_deck(folder, name, deck)
    except SpiceError as error:
        raise BenchError(f"column: {error}") from error


def read_ascii_raw(path):
    """Names and values of a one-point ASCII raw file."""
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split()[-1])
    start = lines.index("Variables:")
    names = [lines[start + 1 + k].split()[1] for k in range(count)]
    values_at = lines.index("Values:")
    values = [float(lines[values_at + 1].split()[1])]
    values += [float(lines[values_at + 1 + k].strip()) for k in range(1, count)]
    return dict(zip(names, values))


def start_deck(header, netlist, body, found, solver):
    """Run 1: operating point without self-heating, every node and each device's power written out."""
    deck_lines = []
    for line in without_self_heating(body).splitlines():
        if line.lower().startswith(".save"):
            continue
        if line.lower().startswith(".control"):
            break
        deck_lines.append(line)
    prints = "\n".join(f"print @q.{path}.q{DEVICE}[p]" for path, _ in found)
    option = ".option klu\n" if solver == "klu" else ""
    return (f"column bench start, self-heating off\n.include {header}\n.include {netlist}\n"
            + "\n".join(deck_lines)
            + f"\n{option}.control\nset num_threads=1\noptran 1 1 1 0 1n 0\nop\nset filetype=ascii\nwrite start.raw all\n"
            + prints + "\n.endc\n.end\n")


def nodesets(folder, log, found):
    voltages = read_ascii_raw(folder / "start.raw")
    powers = {}
    for match in re.finditer(r"^@q\.(\S+)\.q" + DEVICE + r"\[p\]\s*=\s*(\S+)", log, flags=re.M | re.I):
        powers[match.group(1).lower()] = float(match.group(2))
    lines = ["* start of the column bench, written by drover.column_bench from its run without self-heating"]
    for name, value in voltages.items():
        if name.startswith("i(") or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") else name
        if node.endswith(".t") or "#" in node:
            continue
        lines.append(f".nodeset v({node})={value:.6g}")
    for path, nx in found:
        if path not in powers:
            raise BenchError(f"column: no power of {path} in the start run")
        lines.append(f".nodeset v({path}.t)={powers[path] * thermal_resistance(nx):.5g}")
    return "\n".join(lines) + "\n"


def main():
    setup = bench_setup("column", __doc__)
    if setup is None:
        return 1
    header, netlist, folder = setup
    try:
        body = deck_body()
        cells = pathlib.Path(netlist).read_text()
        found = devices(cells, body)
        if not found:
            raise BenchError("column: no npn13G2 found in the bench")
        (folder / "cells_start.spice").write_text(without_self_heating(cells))
        log = None
        for solver in SOLVERS:
            try:
                log = run_spice(folder, f"start_{solver}",
                                start_deck(header, folder / "cells_start.spice", body, found, solver))
                break
            except BenchError as error:
                print(f"{error}; the start run goes on with the next solver")
        if log is None:
            raise BenchError(f"column: no start run found an operating point ({', '.join(SOLVERS)})")
        (folder / "start.spice").write_text(nodesets(folder, log, found))
        read = body.replace(".control\n", ".include start.spice\n.option gmin=1e-10\n.control\n", 1)
        if read == body:
            raise BenchError("column: the deck has no .control section")
        log = run_spice(folder, "column", f"column pair read\n.include {header}\n.include {netlist}\n" + read)
    except (BenchError, OSError, ValueError, StopIteration) as error:
        print(error)
        return 1
    printed = {}
    for match in re.finditer(r"^(column_\w+) = (\S+)", log, flags=re.M):
        printed[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        print(f"column: no figure {', '.join(missing)}; see {folder / 'column.log'}")
        return 1
    print(f"column: {len(found)} npn13G2 started from the run without self-heating")
    for name in FIGURES:
        print(f"{name} = {printed[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
