"""Test patterns of plane 0 and reads against a given table."""

import json
import pathlib
import re
import subprocess
import sys

import pytest

from drover.patterns import PATTERNS, pattern_netlist, summary, words
from drover.planes import netlist_loads, plane_netlist, wire_loads
from drover.read import load_table, measure
from drover.table import COLUMNS, ROWS, TABLE
from drover.waveform import MeasurementError
from conftest import synthetic_read

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def stored_bits(text):
    """Plane bit at each address, from the cell lines of a plane netlist."""
    cells = re.findall(r"^xcell_(\d)_(\d) WL(\d) ([HL])(\d) RAIL GND rom_cell$", text, re.M)
    assert len(cells) == 64
    assert all(word_line == row and line == column for row, column, word_line, _, line in cells)
    stored = {8 * int(row) + int(column): int(side == "H") for row, column, _, side, _ in cells}
    return [stored[address] for address in range(64)]


def grid(name):
    return [[words(name)[8 * row + column] & 1 for column in range(COLUMNS)] for row in range(ROWS)]


@pytest.fixture(scope="module")
def plane1_loads(tmp_path_factory):
    loads = wire_loads() | {"rail": 57.33, "data line": 12.8}
    path = tmp_path_factory.mktemp("loads") / "plane1.spice"
    path.write_text(plane_netlist(1, loads, "a test"))
    return path


@pytest.mark.parametrize("name", list(PATTERNS))
def test_pattern_plane_stores_exactly_its_table(name, plane1_loads):
    print(f"checking pattern {name}")
    table = words(name)
    text = pattern_netlist(name, netlist_loads(plane1_loads), str(plane1_loads))
    assert stored_bits(text) == [word & 1 for word in table]
    assert [word >> 1 for word in table] == [word >> 1 for word in TABLE]

    # wire loads as plane 1 carries them
    wires = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith("cwire_")]
    reference = [line.split(None, 1)[1] for line in plane1_loads.read_text().splitlines()
                 if line.startswith("cwire_")]
    assert wires == reference


def test_sine_pattern_is_the_table():
    assert words("sine") == TABLE
    assert stored_bits(pattern_netlist("sine", wire_loads(), "a test")) == stored_bits(plane_netlist(0))


def test_patterns_cover_the_hard_cases():
    columns = list(zip(*grid("columns")))
    assert (1,) * ROWS in columns and (0,) * ROWS in columns
    assert [1] * COLUMNS in grid("rows") and [0] * COLUMNS in grid("rows")
    for name in ("rows", "checkerboard"):
        for column in zip(*grid(name)):
            assert all(upper != lower for upper, lower in zip(column, column[1:])), name
    for column in zip(*grid("diagonal")):
        assert sum(column) == 1


def test_unequal_group_loads_are_refused(tmp_path):
    text = plane_netlist(1)
    assert "cwire_L3 L3 GND 10.00f" in text
    path = tmp_path / "plane1.spice"
    path.write_text(text.replace("cwire_L3 L3 GND 10.00f", "cwire_L3 L3 GND 11.00f"))
    with pytest.raises(ValueError):
        netlist_loads(path)


def test_read_counts_bits_against_the_given_table(probes):
    # plane 0 of the sine table holds 0, 1, 0, 1, 0, 1 here; the pattern turns 12 and 40 round
    reads = [0, 7, 12, 20, 40, 63]
    delays = [0, 60e-12, 90e-12, 70e-12, 120e-12, 80e-12]
    table = list(TABLE)
    for address in (12, 40):
        table[address] ^= 1
    waves, plan = synthetic_read(reads, delays, words=table)

    figures, details = measure(waves, plan, probes, table=table)
    assert figures["bit_errors"] == 0
    assert figures["sense_swing_mv"] == pytest.approx(240, abs=1)

    figures, details = measure(waves, plan, probes)
    assert figures["bit_errors"] == 2
    assert details["errors"] == [(2, 0), (4, 0)]
    assert figures["sense_swing_mv"] < 0


def test_table_file_is_read(tmp_path):
    path = tmp_path / "table.json"
    path.write_text(json.dumps({"name": "columns", "words": words("columns")}))
    assert load_table(path) == ("columns", words("columns"))


@pytest.mark.parametrize("content", [None, {"words": TABLE[:63]}, {"words": TABLE + [0]},
                                     {"words": [8] + TABLE[1:]}, TABLE])
def test_bad_table_file_fails(tmp_path, content):
    path = tmp_path / "table.json"
    if content is not None:
        path.write_text(json.dumps(content))
    with pytest.raises(MeasurementError):
        load_table(path)


def test_short_table_case_fails():
    with pytest.raises(MeasurementError, match="64 stored words"):
        load_table(CASES / "words_short.json")


@pytest.mark.parametrize("table", ["missing.json", str(CASES / "words_short.json")])
def test_read_script_fails_on_a_bad_table(tmp_path, table):
    (tmp_path / "stim").mkdir()
    _, plan = synthetic_read([0, 7], [0, 50e-12])
    (tmp_path / "stim" / "read4g.json").write_text(json.dumps(plan))
    print(f"running drover.read with table {table}")
    done = subprocess.run([sys.executable, "-m", "drover.read", "pattern", "--stimulus", "read4g",
                           "--table", str(tmp_path / table), "--dir", str(tmp_path), "--build", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "measurement failed" in done.stdout and "stored words" in done.stdout


def test_summary_of_the_kept_reads(tmp_path):
    read = (CASES / "pattern_read.txt").read_text()
    (tmp_path / "diagonal.read.txt").write_text(read)
    assert summary(tmp_path, ["diagonal"]) == 0
    assert "132.4 ps (7 to 0), 116.0 mV" in (tmp_path / "summary.txt").read_text()

    # a bit error, a lost figure and a missing read each fail
    (tmp_path / "rows.read.txt").write_text(read.replace("bit_errors = 0", "bit_errors = 3"))
    (tmp_path / "columns.read.txt").write_text(read.replace("access_ps = ", "access = "))
    for name in ("rows", "columns", "checkerboard"):
        print(f"summary of {name}")
        assert summary(tmp_path, ["diagonal", name]) == 1
