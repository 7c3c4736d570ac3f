"""Logic reference and output spectra."""

import math
import pathlib
import re

import numpy as np
import pytest

from drover import logic_bench, logic_reference
from drover.logic_reference import fold, lane_phases, output, sequence
from drover.spectra import carrier_bin, compare, read_dump, sfdr_dbc
from drover.table import TABLE

CASES = pathlib.Path(__file__).parent / "cases"
RTL = pathlib.Path(__file__).parent.parent / "logic" / "phase_accumulator.sv"


def test_fold_of_known_phases():
    print("folding phases of each quarter wave")
    assert fold(0) == (0, 0)
    assert fold(63) == (0, 63)
    assert fold(64) == (0, 63)
    assert fold(70) == (0, 57)
    assert fold(127) == (0, 0)
    assert fold(128) == (1, 0)
    assert fold(200) == (1, 55)
    assert fold(255) == (1, 0)


def test_output_follows_the_sine():
    print("comparing the signed output of every phase with 8 sin")
    for phase in range(256):
        sine = 8 * math.sin(math.pi * (2 * phase + 1) / 256)
        assert math.copysign(1, output(phase)) == math.copysign(1, sine), phase
        assert abs(output(phase) - sine) <= 1, phase


def test_reference_file_of_word_37(tmp_path):
    print("writing the reference of word 37")
    path = logic_reference.write(tmp_path / "reference.txt", [37], 2)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ") and "drover.logic_reference" in lines[0]
    assert lines[2] == f"latency {logic_reference.LATENCY}"
    assert lines[3] == "word 37 2"
    assert lines[4].split()[:2] == ["0", "148"]
    expected = []
    for phase, address in zip(lane_phases(37, 0), (0, 37, 53, 16)):
        expected += [phase, address, 0, TABLE[address]]
    assert [int(field) for field in lines[4].split()[2:]] == expected
    assert lane_phases(37, 1) == [148, 185, 222, 3]
    assert logic_bench.expected_checks([37], 2) == 18


def test_latency_matches_the_rtl():
    print(f"reading the pipeline latency from {RTL.name}")
    found = re.findall(r"localparam int LATENCY = (\d+);", RTL.read_text())
    assert found == [str(logic_reference.LATENCY)]


def test_spurs_of_known_signals():
    print("SFDR of a sampled sine and of a square wave")
    samples = 4096
    carrier = carrier_bin(1, samples)
    time = np.arange(samples)
    sine = np.sin(2 * np.pi * time / 256)
    assert sfdr_dbc(sine, carrier)[0] > 200
    square = np.sign(np.sin(2 * np.pi * (time + 0.5) / 256))
    sfdr, spur = sfdr_dbc(square, carrier)
    assert sfdr == pytest.approx(20 * math.log10(3), abs=0.01)
    assert spur == 3 * carrier


def test_carrier_bin_folds_and_needs_whole_periods():
    assert carrier_bin(127, 4096) == 2032
    assert carrier_bin(255, 4096) == 16
    with pytest.raises(ValueError):
        carrier_bin(37, 1000)


@pytest.mark.parametrize("slip", ["sign", "mirror"])
def test_sign_or_mirror_slip_is_caught(slip):
    print(f"checking a sequence with a {slip} slip against the ideal one")

    def wrong(phase):
        sign, address = fold(phase)
        if slip == "sign":
            sign ^= phase >> 6 & 1
        else:
            address = ~phase & 63 if phase >> 7 & 1 else phase & 63
        value = TABLE[address] + 0.5
        return -value if sign else value

    samples = 4096
    model = {37: np.array([wrong(37 * index % 256) for index in range(samples)])}
    result, = compare([37], samples, model)
    assert result["differing"] > 0
    assert result["sfdr"] < result["ideal_sfdr"] - 3


def test_ideal_sequence_spectrum():
    samples = 4096
    result, = compare([37], samples, {37: np.array(sequence(37, samples))})
    assert result["differing"] == 0
    assert result["sfdr"] == pytest.approx(35.794, abs=0.001)


def test_dump_is_read(tmp_path):
    path = tmp_path / "output.txt"
    path.write_text("# dump\nword 37 4\n1\n3\n-5\n-15\nword 1 1\n1\n")
    model = read_dump(path)
    assert list(model[37]) == [0.5, 1.5, -2.5, -7.5]
    assert list(model[1]) == [0.5]


@pytest.mark.parametrize("name", ["spectra_dump_garbled.txt", "spectra_dump_short.txt"])
def test_garbled_dump_raises(name):
    print(f"reading {name}")
    with pytest.raises(ValueError):
        read_dump(CASES / name)


def test_missing_dump_raises(tmp_path):
    with pytest.raises(OSError):
        read_dump(tmp_path / "missing.txt")


def test_bench_without_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda name: None)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.build(tmp_path)
