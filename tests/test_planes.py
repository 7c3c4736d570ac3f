"""Plane netlists against the sine table."""

import math
import re

from drover.planes import plane_netlist
from drover.table import PLANES, TABLE, bit


def test_table_is_the_quarter_sine():
    assert len(TABLE) == 64
    assert TABLE[0] == 0 and TABLE[63] == 7
    assert all(a <= b for a, b in zip(TABLE, TABLE[1:]))
    for address in (5, 21, 43):
        assert TABLE[address] == min(7, math.floor(8 * math.sin(math.pi * (2 * address + 1) / 256)))


def test_planes_store_exactly_the_table():
    for plane in range(PLANES):
        text = plane_netlist(plane)
        cells = re.findall(r"^xcell_(\d)_(\d) WL(\d) ([HL])(\d) RAIL GND rom_cell$", text, re.M)
        assert len(cells) == 64
        for row, column, word_line, side, line in cells:
            address = 8 * int(row) + int(column)
            assert word_line == row and line == column
            assert (side == "H") == bool(bit(address, plane)), (plane, address)
        stored = {8 * int(r) + int(c): side == "H" for r, c, _, side, _ in cells}
        assert [int(stored[a]) for a in range(64)] == [bit(a, plane) for a in range(64)]
