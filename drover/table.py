"""Sine magnitude table."""

import math

WORDS = 64
PLANES = 3
ROWS = 8
COLUMNS = 8


def magnitude(address):
    """Quarter-wave sine magnitude with a half-step phase offset, 3 bits."""
    return min(7, math.floor(8 * math.sin(math.pi * (2 * address + 1) / 256)))


TABLE = [magnitude(address) for address in range(WORDS)]


def bit(address, plane, words=None):
    """Bit `plane` of the word stored at `address`, from `words` or by default the sine table."""
    return ((TABLE if words is None else words)[address] >> plane) & 1


def row_of(address):
    return address >> 3


def column_of(address):
    return address & 7
