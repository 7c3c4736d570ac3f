"""Model bench measurements and the model's equations."""

import numpy as np
import pytest

from conftest import SyntheticWaves, synthetic_read
from drover import model_bench
from drover.model_bench import (BenchError, bit_line_delay, charge_capacitance, falling_line, floating,
                                idle_high, line_capacitances, measure_rom, step_kind)
from drover.model_figure import read_transitions
from drover.waveform import MeasurementError


def parameters(**changes):
    values = {"c_cell_row_ff": 3.0, "c_cell_column_ff": 2.0, "i_on_ma": 0.6, "i_cell_off_ma": 0.0,
              "dv_row_v": 0.15, "dv_low_v": 0.3, "dv_high_v": 0.4}
    for plane in range(3):
        for column in range(8):
            for side in (0, 1):
                values[f"c_line_ff.{plane}.{column}.{side}"] = 12.0
    values.update(changes)
    return values


def test_step_kinds():
    assert step_kind(0, 8) == "row"
    assert step_kind(0, 7) == "column"
    assert step_kind(63, 0) == "both"
    assert step_kind(5, 5) is None


def test_worst_step_cases():
    # 63 to 0: the old word line has a cell on every plane's new falling line (H0); only on plane 0 does row 0
    # leave the old pulled-down line (L7) without a cell
    assert [falling_line(0, plane) for plane in range(3)] == ["h", "h", "h"]
    assert [idle_high(63, 0, plane) for plane in range(3)] == [True, True, True]
    assert [floating(63, 0, plane) for plane in range(3)] == [True, False, False]
    assert not floating(0, 8, 0)


def test_bit_line_delay_known_answer():
    # H0 of plane 0 holds the cells of rows 1, 2, 4, 6 and 7: a row step 1 to 0 moves it by 0.15 V
    expected = (5 * 3.0 + 12.0) * 0.15 / 0.6
    assert bit_line_delay(parameters(), 0, 8, 0) == pytest.approx(expected)
    assert bit_line_delay(parameters(), 0, 63, 0) == pytest.approx((5 * 2.0 + 12.0) * 0.4 / 0.6)
    leaky = bit_line_delay(parameters(i_cell_off_ma=0.01), 0, 8, 0)
    assert leaky == pytest.approx((5 * 3.0 + 12.0) * 0.15 / (0.6 - 5 * 0.01))


def test_charge_capacitance_recovers_a_load():
    time = np.linspace(0.0, 200e-12, 2001)
    voltage = np.clip((time - 50e-12) / 40e-12, 0.0, 1.0) * 0.3
    current = 40e-15 * np.gradient(voltage, time)
    waves = SyntheticWaves(time, {"v(wl0)": voltage, "i(vwl0)": current, "i(vwl1)": -current})
    assert charge_capacitance(waves, "i(vwl0)", "wl0", 0.0, 200e-12) == pytest.approx(40.0, rel=1e-3)
    assert charge_capacitance(waves, "i(vwl1)", "wl0", 0.0, 200e-12) == pytest.approx(-40.0, rel=1e-3)
    with pytest.raises(MeasurementError):
        charge_capacitance(waves, "i(vwl0)", "wl0", 0.0, 40e-12)


def test_measure_rom_recovers_delays_in_any_order():
    reads = [62, 63, 0, 7, 0, 8]
    delays = [0, 0, 120e-12, 80e-12, 95e-12, 70e-12]
    waves, plan = synthetic_read(reads, delays, planes=3, polarity=(1, 1, 1))
    plan["warmup"] = 2
    access, errors = measure_rom(waves, plan)
    assert errors == 0
    # access ends where the ramp reaches half the swing, a quarter of its 20 ps width after its centre
    assert access[(2, 0)] == pytest.approx(125e-12, abs=1.5e-12)
    assert access[(4, 0)] == pytest.approx(100e-12, abs=1.5e-12)
    assert max(access, key=access.get) == (2, 0)


def test_measure_rom_counts_a_swapped_output():
    reads = [62, 63, 0, 7]
    waves, plan = synthetic_read(reads, [0, 0, 100e-12, 90e-12], planes=3, polarity=(1, -1, 1))
    plan["warmup"] = 2
    _, errors = measure_rom(waves, plan)
    assert errors == 2


def test_line_capacitances_need_the_extracted_plane(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rom_cell WL LINE RAIL GND\n.ends\n")
    with pytest.raises(BenchError):
        line_capacitances(netlist)
    nets = [f"{side}{column}" for column in range(8) for side in "hl"]
    lines = [f"C{index} {net} GND 1.5e-15" for index, net in enumerate(nets[:-1])]
    netlist.write_text(".subckt plane0 WL0 GND\n" + "\n".join(lines) + "\n.ends\n")
    with pytest.raises(BenchError, match="l7"):
        line_capacitances(netlist)


def test_model_follows_the_bench_equations(tmp_path):
    # The SystemVerilog model and the bench's calibration must compute the same bit-line term.
    values = parameters(i_cell_off_ma=0.004, c_cell_row_ff=2.5)
    values.update({"t_buffer_ps": 10.0, "t_nor3_row_ps": 20.0, "t_nor3_column_ps": 8.0, "t_word_ps": 6.0,
                   "t_select_ps": 12.0, "t_wire_word_ps": 1.0, "t_wire_select_ps": 9.0,
                   "t_sense_row_ps": 30.0, "t_sense_column_ps": 33.0, "t_tail_ps": 7.0})
    plan = model_bench.timing(4e9, [62, 63, 0, 7, 0, 8, 3, 44], 2)
    access, errors = model_bench.run_model(tmp_path, values, plan)
    assert errors == 0
    decode_both = 10.0 + max(20.0 + 6.0 + 1.0, 8.0 + 12.0 + 9.0)
    expected = decode_both + bit_line_delay(values, 0, 63, 0) + 33.0 + 7.0
    assert access[(2, 0)] == pytest.approx(expected, abs=0.01)
    expected = 10.0 + 27.0 + bit_line_delay(values, 0, 0, 8) + 30.0
    assert access[(5, 0)] == pytest.approx(expected, abs=0.01)
    assert access[(2, 1)] == pytest.approx(decode_both + bit_line_delay(values, 1, 63, 0) + 33.0, abs=0.01)
    with pytest.raises(BenchError):
        model_bench.run_model(tmp_path, {**values, "t_unknown_ps": 1.0}, plan)


def test_model_figure_reads_only_a_whole_table(tmp_path):
    with pytest.raises(ValueError):
        read_transitions(tmp_path)
    (tmp_path / "model_transitions.csv").write_text("before,after,plane,transistors_ps,model_ps\n63,0,0,131.7,x\n")
    with pytest.raises(ValueError):
        read_transitions(tmp_path)
    (tmp_path / "model_transitions.csv").write_text("before,after,plane,transistors_ps,model_ps\n63,0,0,131.7,121.6\n")
    assert read_transitions(tmp_path) == [(63, 0, 0, 131.7, 121.6)]
