"""Vce of a bench while its supply is within the specified range."""

import subprocess
import sys

import numpy as np
import pytest

from drover.netlist import subcircuits_of, top_instances
from drover.startup import deck_devices, in_range, saved_nodes, vce_in_range, write_saves
from drover.waveform import MeasurementError
from conftest import SyntheticWaves

CELLS = """
.subckt stage in out vcc gnd
xq1 out in tail gnd npn13G2 nx=1
xq2 vcc out tail gnd npn13G2 nx=1
xr1 tail gnd gnd rhigh w=1e-6 l=10e-6
.ends
"""

DECK = """two stages and a follower
vcc vcc 0 2.5
xa a b vcc 0 stage
xb b c vcc 0 stage
xf vcc c d 0 npn13G2
.subckt local x y gnd
xq x y gnd gnd npn13G2
.ends
.control
let xvalue = 1
tran 1n 1u
.endc
.end
"""


def test_top_instances_leave_out_subcircuits_and_control():
    assert [line.split()[0] for line in top_instances(DECK)] == ["xa", "xb", "xf"]


def test_deck_devices_walk_every_instance():
    devices = deck_devices(DECK, subcircuits_of(CELLS))
    assert devices == [("xa.xq1", "b", "a", "xa.tail"), ("xa.xq2", "vcc", "b", "xa.tail"),
                       ("xb.xq1", "c", "b", "xb.tail"), ("xb.xq2", "vcc", "c", "xb.tail"),
                       ("xf", "vcc", "c", "d")]
    assert saved_nodes(devices) == ["b", "c", "d", "vcc", "xa.tail", "xb.tail"]


def test_unknown_cell_fails():
    with pytest.raises(KeyError):
        deck_devices(DECK, {})


def test_deck_without_devices_fails():
    with pytest.raises(MeasurementError):
        deck_devices("empty\nr1 a 0 1k\n.end\n", {})


def ramp_waves(vce_a, vce_b):
    """Supply ramps 0 to 2.5 V in 1 us, then steps to 2.7 V at 2 us; device a peaks 2.2 V at 0.9 us (out of range)."""
    time = np.linspace(0, 3e-6, 3001)
    vcc = np.interp(time, [0, 1e-6, 2e-6, 2.02e-6, 3e-6], [0, 2.5, 2.5, 2.7, 2.7])
    bump = lambda at, height: height * np.exp(-((time - at) / 20e-9) ** 2)
    collector_a = 0.5 + bump(0.9e-6, 1.7) + bump(1.5e-6, vce_a - 0.5) + bump(2.5e-6, 1.9)
    collector_b = 0.5 + bump(1.2e-6, vce_b - 0.5)
    nodes = {"v(vcc)": vcc, "v(ca)": collector_a, "v(cb)": collector_b, "v(e)": np.zeros_like(time)}
    return SyntheticWaves(time, nodes)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_vce_in_range_in_either_order(order):
    devices = [("xa", "ca", "x", "e"), ("xb", "cb", "x", "0")][::order]
    value, device, when = vce_in_range(ramp_waves(1.4, 1.45), devices)
    assert value == pytest.approx(1.45, abs=1e-6)
    assert device == "xb" and when == pytest.approx(1.2e-6, abs=1e-9)
    value, device, when = vce_in_range(ramp_waves(1.46, 1.45), devices)
    assert value == pytest.approx(1.46, abs=1e-6)
    assert device == "xa" and when == pytest.approx(1.5e-6, abs=1e-9)


def test_range_takes_both_ends():
    vcc = np.array([2.3, 2.375, 2.5, 2.625, 2.7])
    assert in_range(vcc).tolist() == [False, True, True, True, False]


def test_missing_node_fails():
    with pytest.raises(MeasurementError):
        vce_in_range(ramp_waves(1.4, 1.45), [("xc", "cc", "x", "e")])


def test_supply_never_in_range_fails():
    waves = ramp_waves(1.4, 1.45)
    waves.add("v(vcc)", np.full_like(waves.time, 2.0))
    with pytest.raises(MeasurementError):
        vce_in_range(waves, [("xa", "ca", "x", "e")])


def test_saves_of_a_deck(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    out = tmp_path / "saves.spice"
    write_saves(tmp_path / "deck.sp", [tmp_path / "cells.spice"], out)
    lines = out.read_text().splitlines()
    assert lines[0].startswith("*") and "drover.startup" in lines[0]
    assert lines[1:] == [f".save v({node})" for node in ["b", "c", "d", "vcc", "xa.tail", "xb.tail"]]


def test_script_fails_without_a_raw_file(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    result = subprocess.run([sys.executable, "-m", "drover.startup", "servo", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0
    assert "measurement failed" in result.stdout and "servo_vce_max_v" not in result.stdout
