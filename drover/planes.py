"""Write the three bit-plane netlists from the sine table."""

import argparse
import pathlib

from drover.table import COLUMNS, PLANES, ROWS, bit

BIT_LINE_FF = 10
DATA_LINE_FF = 10

PORTS = (" ".join(f"WL{row}" for row in range(ROWS)) + " "
         + " ".join(f"SEL{column}" for column in range(COLUMNS))
         + " VPU VSA RAIL VBS OUT OUT_N VCC GND")


def plane_netlist(plane):
    lines = [f"* bit plane {plane}, written by drover.planes from the sine table; do not edit",
             f".subckt plane{plane} {PORTS}"]

    # cells: emitter on the high line stores a 1
    for row in range(ROWS):
        for column in range(COLUMNS):
            address = 8 * row + column
            line = f"H{column}" if bit(address, plane) else f"L{column}"
            lines.append(f"xcell_{row}_{column} WL{row} {line} RAIL GND rom_cell")

    # line sources and pull-ups
    for column in range(COLUMNS):
        for side, data in (("H", "DH"), ("L", "DL")):
            lines.append(f"xsource_{side}{column} SEL{column} {side}{column} GND line_source")
            lines.append(f"xpullup_{side}{column} VPU {side}{column} {data} GND pullup")

    # sense amplifier
    lines.append("xsense DH DL OUT OUT_N VSA VBS VCC GND sense_amp")

    # wire loads from the floorplan, 0.2 fF/um
    for column in range(COLUMNS):
        for side in "HL":
            lines.append(f"cwire_{side}{column} {side}{column} GND {BIT_LINE_FF}f")
    lines.append(f"cwire_DH DH GND {DATA_LINE_FF}f")
    lines.append(f"cwire_DL DL GND {DATA_LINE_FF}f")

    lines.append(f".ends plane{plane}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir", type=pathlib.Path)
    args = parser.parse_args()
    args.outdir.mkdir(parents=True, exist_ok=True)
    for plane in range(PLANES):
        path = args.outdir / f"plane{plane}.spice"
        path.write_text(plane_netlist(plane))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
