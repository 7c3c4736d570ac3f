"""Margin figures of the read: select level and settling, line currents, delta, device voltages, output swing."""

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from drover.read import (SOURCE_BASES, clock_edges, default_probes, delta, is_current_source, line_current_spread,
                         line_sources, load_devices, margins, measure, q_swing, select_error, select_settling,
                         source_vce_min, vbc_max)
from drover.table import TABLE
from drover.waveform import MeasurementError, largest_magnitude, smallest
from conftest import GATE_DELAY, add_margins, synthetic_read

ROOT = pathlib.Path(__file__).parent.parent

# columns 0, 1, 6, 6, 3, 7, 0: read 3 keeps column 6 and has no select edge
READS = [0, 9, 22, 30, 35, 47, 40]
SELECT_ERROR = {9: 0.002, 22: -0.004, 30: 0.003, 35: 0.001}
SETTLE = {9: 0.006, 22: 0.003, 30: 0.02, 35: -0.009, 47: 0.004}
CURRENT = {(22, 1, 1): 0.03, (35, 0, 0): -0.05, (47, 1, 0): 0.04}
DELTA = {(9, 0): 0.12, (22, 1): 0.09, (47, 0): 0.13}
OUTPUT_SWING = {22: 0.26, 35: 0.33}


def margin_read(reads=READS, planes=2, polarity=(1, 1), output_swing=OUTPUT_SWING, **given):
    """A synthetic read of `planes` planes with margin traces; plane 0 carries extracted device names."""
    values = {"select_error": SELECT_ERROR, "settle": SETTLE, "current": CURRENT, "delta": DELTA} | given
    waves, plan = synthetic_read(reads, [0] + [60e-12] * (len(reads) - 1), planes=planes, polarity=polarity,
                                 output_swing=output_swing)
    devices = add_margins(waves, plan, planes=planes, **values)
    probes = default_probes(planes=planes)
    return waves, plan, probes, clock_edges(waves, plan, probes), devices


def test_select_error_at_the_sampling_edge():
    waves, plan, probes, edges, _ = margin_read()
    value, (read, column) = select_error(waves, plan, probes, edges)
    # at the previous read's sampling edge a new column is still unselected, and read 3 (same column) still at
    # the level of read 2, so an early edge shows in the value or the key
    assert value == pytest.approx(-4.0e-3, abs=1e-6)
    assert (read, column) == (2, 6)


def test_select_settling_after_the_select_edge():
    waves, plan, probes, edges, _ = margin_read()
    (value, (read, column)), when = select_settling(waves, plan, probes, edges)
    # 60 ps after the gate's edge, inside the 50 to 70 ps hold; the settled level of read 4 is +1 mV
    assert value == pytest.approx(-9.0e-3, abs=1e-6)
    assert (read, column) == (4, 3)
    # one edge for each read that changes column, at the gate's midpoint 40 ps after the address edge
    assert sorted(when) == [1, 2, 4, 5, 6]
    for read, at in when.items():
        assert at == pytest.approx(plan["address_times"][read] + GATE_DELAY, abs=0.5e-12)


def test_select_settling_needs_a_rising_gate():
    waves, plan, probes, edges, _ = margin_read()
    flat = np.full_like(waves.time, 2.2)
    waves.add("v(xrom.xcolumns.n3)", flat)
    with pytest.raises(MeasurementError, match="does not rise"):
        select_settling(waves, plan, probes, edges)


def test_line_current_of_both_lines_in_every_plane():
    waves, plan, probes, edges, devices = margin_read()
    value, (read, device) = line_current_spread(waves, plan, probes, edges, devices)
    assert value == pytest.approx(-0.05, abs=1e-6)
    assert (read, device) == (4, "xrom.xplane0.xsource_l3_xq1")


def test_line_sources_found_by_their_nodes():
    _, _, probes, _, devices = margin_read()
    sources = line_sources(devices, probes)
    assert len(sources) == 2 * 8 * 2
    assert sources[(0, 5, 1)] == "xrom.xplane0.xsource_h5_xq1"
    assert sources[(1, 2, 0)] == "xrom.xplane1.xsource_l2.xq1"
    # a line without its source fails
    with pytest.raises(MeasurementError, match="xrom.xplane1.h4"):
        line_sources([device for device in devices if device[0] != "xrom.xplane1.xsource_h4.xq1"], probes)


def test_delta_is_the_cell_line_above_the_other():
    waves, plan, probes, edges, _ = margin_read()
    value, (read, plane) = delta(waves, plan, probes, edges)
    assert value == pytest.approx(90e-3, abs=1e-6)
    assert (read, plane) == (2, 1)


def test_delta_of_the_wrong_line_is_negative():
    # a table with every bit turned round puts the cell on the other line
    words = [7 - word for word in TABLE]
    waves, plan, probes, edges, _ = margin_read()
    value, _ = delta(waves, plan, probes, edges, table=words)
    assert value == pytest.approx(-150e-3, abs=1e-6)


def test_vbc_max_over_the_non_sources_in_the_window():
    waves, plan, probes, edges, devices = margin_read()
    # 1.0 V before the window and 0.5 V on a bias source are left out
    value, device = vbc_max(waves, devices, edges[plan["warmup"]])
    assert value == pytest.approx(0.45, abs=1e-9)
    assert device == "xrom.xlatch0.xq1"


def test_source_vce_min_over_the_sources_in_the_window():
    waves, plan, probes, edges, devices = margin_read()
    # 0.02 V before the window and 0.15 V on a switching device are left out
    value, device = source_vce_min(waves, devices, edges[plan["warmup"]])
    assert value == pytest.approx(0.2, abs=1e-9)
    assert device == "xrom.xbias.xqr1"


def test_current_sources_by_their_base():
    assert {"xrom.vbs", "xrom.vbsl", "xrom.vsh", "xrom.vbt", "xrom.sel0", "xrom.sel7"} <= SOURCE_BASES
    assert is_current_source("xrom.sel3") and is_current_source("xrom.vbt")
    assert not is_current_source("xrom.xbias.vbl") and not is_current_source("xrom.vpu")
    assert not is_current_source("xrom.xcolumns.n3") and not is_current_source("xrom.sel8")
    _, _, _, _, devices = margin_read()
    sources = [device[0] for device in devices if is_current_source(device[2])]
    assert len(sources) == 2 * 8 * 2 + 1 and "xrom.xbias.xqr1" in sources


def test_q_swing_at_the_output_sampling_instant():
    waves, plan, probes, edges, _ = margin_read()
    value, (read, plane) = q_swing(waves, plan, probes, edges)
    # differential, not per side; both planes of read 2 swing 0.26 V and the smaller key wins
    assert value == pytest.approx(260e-3, abs=1e-6)
    assert (read, plane) == (2, 0)


def test_q_swing_of_a_wrong_bit_is_negative():
    waves, plan, probes, edges, _ = margin_read(planes=1, polarity=(-1,), output_swing={})
    value, _ = q_swing(waves, plan, probes, edges)
    assert value == pytest.approx(-300e-3, abs=1e-6)


def test_margins_in_measure():
    waves, plan, probes, _, devices = margin_read()
    figures, details = measure(waves, plan, probes, margin_devices=devices)
    assert figures["select_error_mv"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["select_settling_mv"] == pytest.approx(-9.0, abs=1e-3)
    assert figures["line_current_spread_pct"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["delta_mv"] == pytest.approx(90.0, abs=1e-3)
    assert figures["vbc_max_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["source_vce_min_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["q_swing_mv"] == pytest.approx(260.0, abs=1e-3)
    assert (figures["vbc_devices"], figures["source_devices"]) == (3, 33)
    assert details["line_current_at"] == (4, "xrom.xplane0.xsource_l3_xq1")
    # without devices, no margin figure
    figures, _ = measure(waves, plan, probes)
    assert "select_error_mv" not in figures


def read_of(order, **given):
    """Reads 9 and 22 in the given order after address 0."""
    reads = [0, 9, 22] if order == 0 else [0, 22, 9]
    return margin_read(reads=reads, **given)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_reads_independent_of_order(order):
    waves, plan, probes, edges, devices = read_of(
        order, select_error={9: 0.002, 22: -0.003}, settle={9: 0.004, 22: -0.007},
        current={(9, 1, 0): 0.02, (22, 0, 1): -0.01}, delta={(9, 1): 0.11, (22, 0): 0.13},
        output_swing={9: 0.28, 22: 0.31})
    reads = plan["reads"]
    value, (read, column) = select_error(waves, plan, probes, edges)
    assert value == pytest.approx(-3e-3, abs=1e-6) and (reads[read], column) == (22, 6)
    (value, (read, column)), _ = select_settling(waves, plan, probes, edges)
    assert value == pytest.approx(-7e-3, abs=1e-6) and (reads[read], column) == (22, 6)
    value, (read, device) = line_current_spread(waves, plan, probes, edges, devices)
    assert value == pytest.approx(0.02, abs=1e-6) and (reads[read], device) == (9, "xrom.xplane1.xsource_l1.xq1")
    value, (read, plane) = delta(waves, plan, probes, edges)
    assert value == pytest.approx(0.11, abs=1e-6) and (reads[read], plane) == (9, 1)
    value, (read, plane) = q_swing(waves, plan, probes, edges)
    assert value == pytest.approx(0.28, abs=1e-6) and (reads[read], plane) == (9, 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_devices_independent_of_order(reverse):
    waves, plan, probes, edges, devices = margin_read()
    devices = devices[::-1] if reverse else devices
    start = edges[plan["warmup"]]
    assert vbc_max(waves, devices, start) == (pytest.approx(0.45, abs=1e-9), "xrom.xlatch0.xq1")
    assert source_vce_min(waves, devices, start) == (pytest.approx(0.2, abs=1e-9), "xrom.xbias.xqr1")
    value, (_, device) = line_current_spread(waves, plan, probes, edges, devices)
    assert value == pytest.approx(-0.05, abs=1e-6) and device == "xrom.xplane0.xsource_l3_xq1"


def test_signed_picks_ignore_order():
    items = [(-5.0, (3, 1)), (4.0, (1, 2)), (5.0, (2, 0))]
    assert largest_magnitude(items) == largest_magnitude(items[::-1]) == (5.0, (2, 0))
    assert smallest(items) == smallest(items[::-1]) == (-5.0, (3, 1))
    with pytest.raises(MeasurementError):
        largest_magnitude([])


def figure_call(name):
    def call(waves, plan, probes, edges, devices):
        start = edges[plan["warmup"]]
        return {"select_error": lambda: select_error(waves, plan, probes, edges),
                "select_settling": lambda: select_settling(waves, plan, probes, edges),
                "line_current": lambda: line_current_spread(waves, plan, probes, edges, devices),
                "delta": lambda: delta(waves, plan, probes, edges),
                "vbc_max": lambda: vbc_max(waves, devices, start),
                "source_vce_min": lambda: source_vce_min(waves, devices, start),
                "q_swing": lambda: q_swing(waves, plan, probes, edges)}[name]()
    return call


@pytest.mark.parametrize("figure, trace", [
    ("select_error", "v(xrom.xbias.vbl)"),
    ("select_error", "v(xrom.sel6)"),
    ("select_settling", "v(xrom.xcolumns.n3)"),
    ("line_current", "i(@q.xrom.xplane1.xsource_l7.xq1.qnpn13g2[ic])"),
    ("line_current", "i(@q.xrom.xplane0.xsource_h1_xq1.qnpn13g2[ic])"),
    ("delta", "v(xrom.xplane1.l6)"),
    ("vbc_max", "v(xrom.xclock.b)"),
    ("source_vce_min", "v(xrom.xplane0.xsource_h0_emitter)"),
    ("q_swing", "v(q1_n)"),
])
def test_missing_trace_fails(figure, trace):
    waves, plan, probes, edges, devices = margin_read()
    figure_call(figure)(waves, plan, probes, edges, devices)
    with pytest.raises(MeasurementError, match=r"not in the"):
        figure_call(figure)(waves.without(trace), plan, probes, edges, devices)


def write_raw(path, waves):
    """An ngspice binary raw file of the synthetic traces."""
    names = ["time"] + [name for name in waves.names() if name != "time"]
    lines = ["Title: synthetic read", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(waves.time)}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage" if name.startswith("v(") else "current"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack([waves.time] + [waves.trace(name) for name in names[1:]]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def run_read(folder, *flags):
    print(f"running drover.read {' '.join(flags)} in {folder}")
    return subprocess.run([sys.executable, "-m", "drover.read", "read4g", *flags, "--dir", str(folder),
                           "--build", str(folder)], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def read_folder(tmp_path_factory):
    """A three-plane synthetic read written as a raw file, with its plan and npn13G2 list."""
    folder = tmp_path_factory.mktemp("read")
    waves, plan, _, _, devices = margin_read(planes=3, polarity=(1, 1, 1))
    (folder / "stim").mkdir()
    (folder / "stim" / "read4g.json").write_text(json.dumps(plan))
    (folder / "spice").mkdir()
    (folder / "spice" / "npn_nodes.json").write_text(json.dumps(devices))
    write_raw(folder / "read4g.raw", waves)
    return folder, waves, devices


def test_read_script_prints_the_margins(read_folder):
    folder, _, _ = read_folder
    done = run_read(folder, "--margins")
    assert done.returncode == 0, done.stdout
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["select_error_mv"]) == pytest.approx(-4.0, abs=1e-3)
    assert float(figures["delta_mv"]) == pytest.approx(90.0, abs=1e-3)
    assert float(figures["source_vce_min_v"]) == pytest.approx(0.2, abs=1e-6)
    assert "largest line current error: read 4 (address 35), xrom.xplane0.xsource_l3_xq1" in done.stdout
    assert "vce_max_v" not in figures


def test_read_script_fails_without_a_margin_trace(read_folder, tmp_path):
    folder, waves, _ = read_folder
    for name in ("stim", "spice"):
        (tmp_path / name).mkdir()
        for file in (folder / name).iterdir():
            (tmp_path / name / file.name).write_text(file.read_text())
    write_raw(tmp_path / "read4g.raw", waves.without("i(@q.xrom.xplane2.xsource_h3.xq1.qnpn13g2[ic])"))
    done = run_read(tmp_path, "--margins")
    assert done.returncode == 1
    assert "measurement failed" in done.stdout and "xsource_h3" in done.stdout
    assert " = " not in done.stdout
    # the figures without margins still need none of it
    assert run_read(tmp_path).returncode == 0


def test_device_list_without_bases_fails(tmp_path):
    path = tmp_path / "npn_nodes.json"
    path.write_text(json.dumps([["xrom.xbias.xqr2", "iref", "xrom.xbias.rc"]]))
    with pytest.raises(MeasurementError, match="base"):
        load_devices(path)
    path.write_text(json.dumps([["xrom.xbias.xqr2", "iref", "iref", "xrom.xbias.rc"]]))
    assert load_devices(path) == [("xrom.xbias.xqr2", "iref", "iref", "xrom.xbias.rc")]
