"""Test patterns for bit plane 0."""

import argparse
import json
import pathlib
import re
import sys

from drover.planes import netlist_loads, plane_netlist
from drover.table import COLUMNS, ROWS, TABLE

# Bit of plane 0 at (row, column). Planes 1 and 2 keep the sine table.
PATTERNS = {
    "sine": lambda row, column: TABLE[8 * row + column] & 1,
    "columns": lambda row, column: 1 - column % 2,
    "rows": lambda row, column: 1 - row % 2,
    "checkerboard": lambda row, column: 1 - (row + column) % 2,
    "diagonal": lambda row, column: int(row == column),
    "inverse_diagonal": lambda row, column: int(row != column),
}

FIGURES = ["bit_errors", "access_ps", "sense_swing_mv", "vce_max_v", "run_seconds"]
TRANSITION = r"read \d+ \((\d+) to (\d+)\)"


def words(name):
    """Stored words with plane 0 taken from the pattern."""
    rule = PATTERNS[name]
    return [(TABLE[8 * row + column] & ~1) | rule(row, column) for row in range(ROWS) for column in range(COLUMNS)]


def pattern_netlist(name, loads, source):
    return plane_netlist(0, loads, source, words(name), f"pattern {name}")


def write(name, loads_from, outdir):
    outdir.mkdir(parents=True, exist_ok=True)

    # write plane 0 with the wire loads of loads_from
    loads = netlist_loads(loads_from)
    netlist = outdir / "plane0.spice"
    netlist.write_text(pattern_netlist(name, loads, str(loads_from)))

    # write the words that the read compares against
    table = outdir / "table.json"
    table.write_text(json.dumps({"name": name, "words": words(name)}) + "\n")
    print(f"pattern {name}: wrote {netlist} and {table}, plane 0 rows:")
    for row in range(ROWS):
        print("    " + " ".join("H" if PATTERNS[name](row, column) else "L" for column in range(COLUMNS)))


def read_figures(path):
    """Figures, worst transition and plane 0's own worst cases printed by one read measurement."""
    text = path.read_text()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    overall = re.search(rf"(?m)^worst access: {TRANSITION}, plane (\d)$", text)
    plane = re.search(rf"(?m)^plane 0: worst access (\S+) ps, {TRANSITION}; smallest sense swing (\S+) mV", text)
    if not overall or not plane:
        return figures, None
    return figures, {"worst": f"{overall[1]} to {overall[2]}, plane {overall[3]}",
                     "plane0": f"{float(plane[1]):.1f} ps ({plane[2]} to {plane[3]}), {float(plane[4]):.1f} mV"}


def summary(folder, names):
    """One line per pattern into summary.txt; a missing figure or a bit error fails."""
    lines = [f"{'pattern':18}" + "".join(f"{name:>16}" for name in FIGURES)
             + f"  {'worst access':22}  plane 0 access and swing"]
    failed = []
    for name in names:
        path = folder / f"{name}.read.txt"
        figures, worst = read_figures(path) if path.exists() else ({}, None)
        if worst is None or any(figure not in figures for figure in FIGURES):
            lines.append(f"{name:18}  no complete measurement in {path}")
            failed.append(name)
            continue
        lines.append(f"{name:18}" + "".join(f"{figures[figure]:16.6g}" for figure in FIGURES)
                     + f"  {worst['worst']:22}  {worst['plane0']}")
        if figures["bit_errors"] != 0:
            failed.append(name)
    if failed:
        lines.append(f"patterns failed: {', '.join(failed)}")

    # keep the table beside the reads
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", nargs="?", choices=list(PATTERNS))
    parser.add_argument("--list", action="store_true", help="print the pattern names")
    parser.add_argument("--loads", type=pathlib.Path, default=pathlib.Path("build/spice/plane1.spice"),
                        help="plane netlist whose wire loads plane 0 takes")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/patterns"))
    parser.add_argument("--summary", nargs="+", metavar="PATTERN",
                        help="tabulate the reads of these patterns kept in --out")
    args = parser.parse_args()

    if args.list:
        print(" ".join(PATTERNS))
        return 0
    if args.summary:
        return summary(args.out, args.summary)
    if not args.pattern:
        parser.error("name a pattern, or give --list or --summary")
    write(args.pattern, args.loads, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
