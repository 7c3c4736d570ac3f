"""Start of the column bench: device list, the netlist without self-heating, and the start's nodesets."""

import pathlib

import pytest

from drover import column_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

NETLIST = """* two cells
.subckt pair A B VCC GND
XQ1 VCC A B GND npn13G2 nx=2
XR1 B GND GND rppd w=1e-6 l=2e-6 m=1 b=0
XQ2 VCC B GND GND npn13G2 Nx=1
.ends pair
.subckt top A VCC GND
Xp1 A M VCC GND pair
Xp2 M N VCC GND pair
.ends top
"""

BODY = """vcc vcc 0 {vdd}
xtop a vcc 0 top
xdac vcc q dac 0 npn13G2
.save v(a)
.control
op
.endc
"""


def test_devices_walk_the_hierarchy_with_their_size():
    found = column_bench.devices(NETLIST, BODY)
    assert found == [("xtop.xp1.xq1", 2.0), ("xtop.xp1.xq2", 1.0), ("xtop.xp2.xq1", 2.0),
                     ("xtop.xp2.xq2", 1.0), ("xdac", 1.0)]


def test_unknown_subcircuit_fails():
    with pytest.raises(column_bench.BenchError):
        column_bench.devices(NETLIST, "xother a b c missing\n")


def test_self_heating_off_on_every_npn_and_nothing_else():
    text = column_bench.without_self_heating(NETLIST + BODY)
    npn = [line for line in text.splitlines() if "npn13G2" in line]
    assert len(npn) == 3 and all(line.endswith(" selft=0") for line in npn)
    assert all("selft" not in line for line in text.splitlines() if "npn13G2" not in line)


def test_thermal_resistance_is_the_kit_card():
    assert column_bench.thermal_resistance(1) == pytest.approx(11352, rel=1e-3)
    assert column_bench.thermal_resistance(4) == pytest.approx(3260)


def test_nodesets_take_every_node_and_the_thermal_rise(tmp_path):
    (tmp_path / "start.raw").write_text((CASES / "column_start_raw.txt").read_text())
    log = "@q.xbias.xqh.qnpn13g2[p] = 6.0e-04\n"
    text = column_bench.nodesets(tmp_path, log, [("xbias.xqh", 2.0)])
    lines = text.splitlines()
    assert ".nodeset v(vcc)=2.375" in lines and ".nodeset v(xbias.vbl)=0.95" in lines
    assert not any("#" in line or "i(vcc)" in line for line in lines)
    rise = 6.0e-4 * column_bench.thermal_resistance(2.0)
    thermal = [line for line in lines if line.startswith(".nodeset v(xbias.xqh.t)=")]
    assert len(thermal) == 1 and float(thermal[0].split("=")[1]) == pytest.approx(rise, rel=1e-4)


def test_a_device_without_power_fails(tmp_path):
    (tmp_path / "start.raw").write_text((CASES / "column_start_raw.txt").read_text())
    with pytest.raises(column_bench.BenchError):
        column_bench.nodesets(tmp_path, "", [("xbias.xqh", 2.0)])


def test_the_bench_deck_has_every_figure_and_a_control_section():
    body = column_bench.deck_body()
    assert ".control\n" in body and "$ROOT" not in body
    for name in column_bench.FIGURES:
        assert f'echo "{name} = ' in body
