"""Write the three bit-plane netlists from the sine table."""

import argparse
import pathlib
import re

from drover.table import COLUMNS, PLANES, ROWS, bit

PORTS = (" ".join(f"WL{row}" for row in range(ROWS)) + " "
         + " ".join(f"SEL{column}" for column in range(COLUMNS))
         + " VPU VSA RAIL VBS OUT OUT_N VCC GND")

BIT_LINES = [f"{side}{column}" for column in range(COLUMNS) for side in "HL"]

# Wire loads by group of nets, each member taking the group's value. The floorplan gives 0.2 fF/um: bit lines
# and data lines 50 um. The word and select lines cross all three planes and carry their load in the decoders.
WIRE_GROUPS = {"bit line": BIT_LINES, "data line": ["DH", "DL"], "rail": ["RAIL"], "VPU": ["VPU"],
               "VSA": ["VSA"], "output": ["OUT", "OUT_N"]}
FLOORPLAN_FF = {"bit line": 10.0, "data line": 10.0}


def extracted_loads(path):
    """Total capacitance on each net of an extracted plane, in fF, coupling counted in full on both nets."""
    totals = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 4 or not re.match(r"[Cc]", words[0]):
            continue
        farads = float(words[3])
        for net in words[1:3]:
            totals[net.upper()] = totals.get(net.upper(), 0.0) + farads * 1e15
    missing = [net for nets in WIRE_GROUPS.values() for net in nets if net not in totals]
    if missing:
        raise ValueError(f"{path}: no capacitance on {', '.join(missing)}")
    return totals


def wire_loads(extracted=None):
    """Floorplan load of each group, raised to the drawn plane's largest member where that is larger."""
    loads = {}
    for group, nets in WIRE_GROUPS.items():
        drawn = max(extracted[net] for net in nets) if extracted else 0.0
        loads[group] = max(FLOORPLAN_FF.get(group, 0.0), drawn)
    return loads


def netlist_loads(path):
    """Wire load of each group as a written plane netlist carries it, in fF."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("cwire_"):
            values[fields[1]] = float(fields[3].removesuffix("f"))
    loads = {}
    for group, nets in WIRE_GROUPS.items():
        found = {values.get(net, 0.0) for net in nets}
        if len(found) != 1:
            raise ValueError(f"{path}: the {group} nets carry unequal wire loads")
        loads[group] = found.pop()
    return loads


def plane_netlist(plane, loads=None, source="the floorplan", words=None, origin="the sine table"):
    loads = loads or wire_loads()
    lines = [f"* bit plane {plane}, written by drover.planes from {origin}; do not edit",
             f"* wire loads from {source}",
             f".subckt plane{plane} {PORTS}"]

    # cells: emitter on the high line stores a 1
    for row in range(ROWS):
        for column in range(COLUMNS):
            address = 8 * row + column
            line = f"H{column}" if bit(address, plane, words) else f"L{column}"
            lines.append(f"xcell_{row}_{column} WL{row} {line} RAIL GND rom_cell")

    # line sources and pull-ups
    for column in range(COLUMNS):
        for side, data in (("H", "DH"), ("L", "DL")):
            lines.append(f"xsource_{side}{column} SEL{column} {side}{column} GND line_source")
            lines.append(f"xpullup_{side}{column} VPU {side}{column} {data} GND pullup")

    # sense amplifier
    lines.append("xsense DH DL OUT OUT_N VSA VBS VCC GND sense_amp")

    # wire loads
    for group, nets in WIRE_GROUPS.items():
        if loads[group] > 0:
            lines += [f"cwire_{net} {net} GND {loads[group]:.2f}f" for net in nets]

    lines.append(f".ends plane{plane}")
    return "\n".join(lines) + "\n"


def layout_program(plane):
    """Tcl list for the layout script: the line that each cell's emitter reaches, row by row."""
    rows = [" ".join("H" if bit(8 * row + column, plane) else "L" for column in range(COLUMNS))
            for row in range(ROWS)]
    return (f"# bit plane {plane} programming, written by drover.planes from the sine table; do not edit\n"
            "set program {\n" + "".join(f"    {{{line}}}\n" for line in rows) + "}\n")


def lvs_netlist(plane, cells):
    """The plane without its wire capacitors, followed by the leaf cells that it uses."""
    lines = [line for line in plane_netlist(plane).splitlines() if not line.startswith(("*", "cwire_"))]
    leaves = dict.fromkeys(line.split()[-1] for line in lines if line.startswith("x"))
    text = [f"* bit plane {plane} for LVS, written by drover.planes from the sine table; do not edit", *lines]
    for leaf in leaves:
        text += ["", (cells / f"{leaf}.spice").read_text().rstrip()]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir", type=pathlib.Path, nargs="?", help="folder for the plane netlists")
    parser.add_argument("--extracted", type=pathlib.Path,
                        help="extracted plane 0, whose loads raise the estimates of planes 1 and 2")
    parser.add_argument("--program", type=pathlib.Path, help="write plane 0's programming for layout/plane0.tcl")
    parser.add_argument("--lvs", type=pathlib.Path, help="write plane 0's LVS netlist, with the leaf cells of --cells")
    parser.add_argument("--cells", type=pathlib.Path, default=pathlib.Path("build/cells"))
    args = parser.parse_args()

    # schematic planes
    if args.outdir:
        args.outdir.mkdir(parents=True, exist_ok=True)
        raised, source = wire_loads(), "the floorplan"
        if args.extracted:
            raised = wire_loads(extracted_loads(args.extracted))
            source = f"the floorplan, raised to those of {args.extracted}"
            print("wire loads of planes 1 and 2: "
                  + ", ".join(f"{group} {value:.2f} fF" for group, value in raised.items()))
        for plane in range(PLANES):
            path = args.outdir / f"plane{plane}.spice"
            if plane == 0:
                path.write_text(plane_netlist(plane))
            else:
                path.write_text(plane_netlist(plane, raised, source))
            print(f"wrote {path}")

    # drawn plane
    for path, text in ((args.program, lambda: layout_program(0)), (args.lvs, lambda: lvs_netlist(0, args.cells))):
        if path:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text())
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
