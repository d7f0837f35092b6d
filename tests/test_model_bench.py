import numpy as np
import pytest

from model import bench

NETLIST = """* extracted
.subckt sram_array rbl0 rwl0 vdd vss
X1 rbl0 rwl0 qbb vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.35
Cw0 rbl0 vss 1.5e-15
Cw1 rwl0 rbl0 0.25f
Cw2 rwl0 vss 3e-15
Cw3 rbl0 rbl0 9f
.ends
"""


def sweep(current_of, supply=0.6, trip=0.45, step=0.001):
    rbl = np.arange(supply, -step / 2, -step)
    sense = np.where(rbl > trip, 0.0, supply)
    # a steep but finite sense edge around the trip point
    sense = supply / (1 + np.exp((rbl - trip) / 0.002))
    return rbl, current_of(rbl), sense


def test_constant_current_is_its_own_effective_current():
    trip, current = bench.effective_current(*sweep(lambda v: np.full_like(v, 200e-9)), 0.6)
    assert trip == pytest.approx(0.45, abs=1e-3)
    assert current == pytest.approx(200e-9, rel=1e-3)


def test_effective_current_is_the_harmonic_mean_over_the_swing():
    # I = k V gives t / C = ln(0.6 / 0.45) / k
    slope = 1e-6
    trip, current = bench.effective_current(*sweep(lambda v: slope * v), 0.6)
    expected = (0.6 - trip) / (np.log(0.6 / trip) / slope)
    assert current == pytest.approx(expected, rel=2e-3)
    assert current < slope * 0.6 and current > slope * 0.45


def test_sweep_in_either_order_gives_the_same_answer():
    rbl, current, sense = sweep(lambda v: 1e-7 + 1e-7 * v)
    forward = bench.effective_current(rbl, current, sense, 0.6)
    backward = bench.effective_current(rbl[::-1], current[::-1], sense[::-1], 0.6)
    assert forward == pytest.approx(backward)


def test_keeper_winning_fails():
    with pytest.raises(bench.BenchError):
        bench.effective_current(*sweep(lambda v: 1e-7 - 3e-7 * (0.6 - v) * 10), 0.6)


def test_sense_that_never_trips_fails():
    rbl = np.linspace(0.6, 0, 301)
    with pytest.raises(bench.BenchError):
        bench.effective_current(rbl, np.full_like(rbl, 1e-7), np.zeros_like(rbl), 0.6)


def test_extracted_capacitance_of_a_net():
    assert bench.net_capacitance(NETLIST, "rbl0") == pytest.approx(1.75e-15)
    assert bench.net_capacitance(NETLIST, "rwl0") == pytest.approx(3.25e-15)


def test_net_without_capacitors_fails():
    with pytest.raises(bench.BenchError):
        bench.net_capacitance(NETLIST, "wbl0")
    with pytest.raises(bench.BenchError):
        bench.net_capacitance(NETLIST.replace("sram_array", "other"), "rbl0")


def test_garbled_capacitor_value_fails():
    with pytest.raises(bench.BenchError):
        bench.net_capacitance(NETLIST.replace("1.5e-15", "1.5x"), "rbl0")


def test_crossing_is_interpolated_in_each_sense():
    time = np.arange(0, 100e-9, 1e-9)
    ramp = np.clip((time - 20e-9) / 40e-9, 0, 1) * 0.6
    assert bench.crossing(time, ramp, 0.3, True) == pytest.approx(40e-9)
    assert bench.crossing(time, 0.6 - ramp, 0.54, False) == pytest.approx(24e-9)
    with pytest.raises(bench.BenchError):
        bench.crossing(time, ramp, 0.3, False)


def test_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    with pytest.raises(bench.BenchError):
        bench.read_table(path, 2)
    path.write_text(" frequency  value\n 1e6 nan\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path, 2)
    path.write_text(" frequency  value\n 1e6 2e-7 3\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(path, 2)
    path.write_text(" frequency  value\n 1e6 -1.2566e-7\n")
    assert bench.read_table(path, 2)[0, 1] == pytest.approx(-1.2566e-7)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
