"""Read measurement tests."""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from drover.read import access_of, clock_edges, measure
from drover.waveform import MeasurementError, Waveforms, first_crossing, worst
from conftest import SyntheticWaves, synthetic_read

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def edge_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("edge")
    shutil.copy(CASES / "edge.sp", folder)
    print("running ngspice on tests/cases/edge.sp")
    subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "edge.raw"


def test_known_delay_from_ngspice_raw(edge_raw):
    waves = Waveforms(edge_raw, stop=400e-12)
    start = first_crossing(waves.time, waves.voltage("a0"), 0.15)
    access = access_of(waves.time, waves.voltage("d"), 0.1, start, 400e-12, 1)
    assert start == pytest.approx(100e-12, abs=0.5e-12)
    # the edge reaches half its settled swing (0.1 V) 50 ps after the address edge
    assert access == pytest.approx(50e-12, abs=1e-12)


def test_truncated_raw_fails(edge_raw, tmp_path):
    data = edge_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(MeasurementError):
        Waveforms(cut, stop=400e-12)


def test_short_run_fails(edge_raw):
    with pytest.raises(MeasurementError):
        Waveforms(edge_raw, stop=800e-12)


def test_missing_trace_fails(edge_raw):
    with pytest.raises(MeasurementError):
        Waveforms(edge_raw).voltage("q0")


def test_access_and_errors_of_a_clean_read(probes):
    # plane 0 holds 0, 1, 0, 1, 0, 1 at these addresses
    reads = [0, 7, 12, 20, 40, 63]
    delays = [0, 60e-12, 90e-12, 70e-12, 120e-12, 80e-12]
    waves, plan = synthetic_read(reads, delays)
    figures, details = measure(waves, plan, probes)
    assert figures["bit_errors"] == 0
    # access ends where the ramp reaches half the swing, a quarter of its width after its centre
    assert figures["access_ps"] == pytest.approx(125, abs=2)
    assert details["worst_access"] == (4, 0)
    assert figures["sense_swing_mv"] == pytest.approx(240, abs=1)
    assert figures["supply_ma"] == pytest.approx(40, abs=0.01)


def test_slow_edge_is_not_halved(probes):
    reads = [0, 7, 12, 20]
    waves, plan = synthetic_read(reads, [0, 30e-12, 150e-12, 30e-12])
    figures, _ = measure(waves, plan, probes)
    assert figures["access_ps"] == pytest.approx(155, abs=2)


def test_swapped_polarity_is_caught(probes):
    reads = [0, 7, 12, 20, 40]
    waves, plan = synthetic_read(reads, [0, 50e-12, 50e-12, 50e-12, 50e-12], polarity=(-1,))
    figures, _ = measure(waves, plan, probes)
    assert figures["bit_errors"] > 0
    assert figures["sense_swing_mv"] < 0


def test_late_read_counts_the_whole_window(probes):
    reads = [0, 7, 12]
    waves, plan = synthetic_read(reads, [0, 50e-12, 400e-12])
    figures, _ = measure(waves, plan, probes)
    assert figures["access_ps"] >= 219


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_transition_independent_of_order(probes, order):
    # two changing transitions with unequal access, presented in both orders
    pairs = [([0, 7, 12], [0, 60e-12, 110e-12]), ([12, 7, 0], [0, 110e-12, 60e-12])]
    reads, delays = pairs[order[0]]
    waves, plan = synthetic_read(reads, delays)
    figures, details = measure(waves, plan, probes)
    read, _ = details["worst_access"]
    assert plan["reads"][read - 1:read + 1] in ([7, 12], [12, 7])
    assert figures["access_ps"] == pytest.approx(115, abs=2)


def test_worst_ignores_input_order():
    items = [(3.0, (5, 0)), (7.0, (2, 1)), (5.0, (1, 2))]
    assert worst(items) == worst(list(reversed(items))) == (7.0, (2, 1))
    ties = [(7.0, (4, 0)), (7.0, (2, 1))]
    assert worst(ties) == worst(list(reversed(ties))) == (7.0, (2, 1))


def test_nothing_to_pick_fails():
    with pytest.raises(MeasurementError):
        worst([])


def test_clock_edges_are_rising_only(probes):
    waves, plan = synthetic_read([0, 63, 0], [60e-12] * 3)
    edges = clock_edges(waves, plan, probes)
    assert edges == pytest.approx(plan["edges"], abs=1e-12)
    # CLK and CLK_N swapped: the same instants are falling edges of CLK - CLK_N, and none of them may be taken
    nodes = {name: waves.trace(name) for name in waves.names()}
    nodes["v(clk)"], nodes["v(clk_n)"] = nodes["v(clk_n)"], nodes["v(clk)"]
    with pytest.raises(MeasurementError, match="no rising clock edge"):
        clock_edges(SyntheticWaves(waves.time, nodes), plan, probes)
