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


CELL = """* extracted cell
.subckt bitcell10t wbl wblb wwl rwl rbl vvdd vdd vss
X3 qbb rwl rbl vss sky130_fd_pr__nfet_01v8_lvt ad=0.1856 pd=1.86 as=0.1856 ps=1.86 w=0.64 l=0.35
X4 qb wwl wblb vss sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.3 ps=2.5 w=0.9 l=0.5
X9 q wwl wbl vss sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.4 ps=2.7 w=0.9 l=0.5
Cw0 rbl vss 0.5f
Cw1 rbl rwl 0.25f
Cw2 wbl vss 1e-15
.ends
"""


def test_wire_beyond_the_cells():
    array = {"rbl0": 14e-15, "wbl0": 16e-15}
    cell = bench.net_capacitances(CELL, "bitcell10t")
    assert cell["rbl"] == pytest.approx(0.75e-15)
    assert cell["rwl"] == pytest.approx(0.25e-15)
    assert bench.wire_beyond_cells(array, cell, "rbl0", "rbl") == pytest.approx(2e-15)
    assert bench.wire_beyond_cells(array, cell, "wbl0", "wbl", cells=1) == pytest.approx(15e-15)


def test_cells_carrying_more_than_the_line_fail():
    cell = bench.net_capacitances(CELL, "bitcell10t")
    assert bench.wire_beyond_cells({"rbl0": 11.5e-15}, cell, "rbl0", "rbl") == 0.0
    with pytest.raises(bench.BenchError):
        bench.wire_beyond_cells({"rbl0": 10e-15}, cell, "rbl0", "rbl")
    with pytest.raises(bench.BenchError):
        bench.wire_beyond_cells({"rbl1": 14e-15}, cell, "rbl0", "rbl")
    with pytest.raises(bench.BenchError):
        bench.wire_beyond_cells({"rbl0": 14e-15}, cell, "rbl0", "qb")


def test_access_junction_on_the_bit_line_side():
    assert bench.access_junction(CELL) == ("sky130_fd_pr__nfet_01v8_lvt", 0.9, 0.5, 0.4, 2.7)
    assert bench.access_junction(CELL, line="wblb") == ("sky130_fd_pr__nfet_01v8_lvt", 0.9, 0.5, 0.3, 2.5)
    schematic = CELL.replace("X9 q wwl wbl vss", "xm5 wbl wwl q vss")
    assert bench.access_junction(schematic)[3:] == (0.261, 2.38)


def test_missing_or_garbled_access_device_fails():
    with pytest.raises(bench.BenchError):
        bench.access_junction(CELL.replace("X9 q wwl wbl", "X9 q rwl wbl"))
    with pytest.raises(bench.BenchError):
        bench.access_junction(CELL.replace("as=0.4 ps=2.7 ", ""))
    with pytest.raises(bench.BenchError):
        bench.access_junction(CELL.replace("w=0.9 l=0.5\nCw0", "w=0.9x l=0.5\nCw0"))


# write table: flipping bits fall 5 to 25 ns after wwl_en and rise over 40 ns from float_en falling
SUPPLY = 0.6
VDDH = 1.8


def edge(time, at, low, high):
    return np.interp(time, [at, at + 0.2e-9], [low, high])


def ramp(time, start, length, low, high):
    return np.interp(time, [start, start + length], [low, high])


def write_table(words, stored, flip_late=False, stuck_bit=None):
    step = 0.1e-9
    time = np.arange(0, bench.write_p0(len(words)) * 1e-9 + step / 2, step)
    wwl_en = np.zeros_like(time)
    float_en = np.zeros_like(time)
    vvdd = np.full_like(time, SUPPLY)
    q = np.zeros((len(time), 16))
    qb = np.zeros((len(time), 16))
    for bit in range(16):
        q[:, bit] = SUPPLY * ((stored >> bit) & 1)
        qb[:, bit] = SUPPLY - q[:, bit]
    old = stored
    for index, word in enumerate(words):
        p0 = bench.write_p0(index) * 1e-9
        float_rise, float_fall = (p0 + edge * 1e-9 for edge in bench.WRITE_PHASES["float_en"])
        wwl_rise, wwl_fall = (p0 + edge * 1e-9 for edge in bench.WRITE_PHASES["wwl_en"])
        inside = time >= p0
        wwl_en += np.where(inside, np.interp(time, [wwl_rise, wwl_rise + 0.2e-9, wwl_fall, wwl_fall + 0.2e-9],
                                             [0, VDDH, VDDH, 0]), 0)
        float_en += np.where(inside, np.interp(time, [float_rise, float_rise + 0.2e-9, float_fall,
                                                      float_fall + 0.2e-9], [0, VDDH, VDDH, 0]), 0)
        droop = np.interp(time, [float_rise, float_rise + 10e-9, float_fall, float_fall + 10e-9],
                          [SUPPLY, 0.45, 0.45, SUPPLY])
        vvdd = np.where((time >= float_rise) & (time <= float_fall + 10e-9), droop, vvdd)
        fall_start = (float_fall + 5e-9) if flip_late else (wwl_rise + 5e-9)
        for bit in range(16):
            value = (word >> bit) & 1
            if value == (old >> bit) & 1 or bit == stuck_bit:
                continue
            falling = ramp(time, fall_start, 20e-9, SUPPLY, 0)
            rising = ramp(time, max(float_fall, fall_start + 20e-9), 40e-9, 0, SUPPLY)
            window = time >= p0
            high_node, low_node = (q, qb) if value else (qb, q)
            high_node[window, bit] = rising[window]
            low_node[window, bit] = falling[window]
        old = word
    vdd = np.full_like(time, SUPPLY)
    return np.column_stack([time, wwl_en, float_en, vdd, vvdd, q, qb])


def test_write_times_of_a_known_write():
    words = [0x0001, 0x0000, 0xffff]
    results = bench.write_windows(write_table(words, 0x0000), 0x0000, words, VDDH)
    for result in results:
        assert result["flip"] == pytest.approx(23e-9, abs=0.3e-9)
        assert result["restore"] == pytest.approx(36e-9, abs=0.3e-9)
        assert result["correct"] and result["in_window"]


def test_write_after_the_float_is_out_of_its_window():
    words = [0x0001]
    late = bench.write_windows(write_table(words, 0x0000, flip_late=True), 0x0000, words, VDDH)[0]
    assert late["correct"] and not late["in_window"]
    assert late["flip"] == pytest.approx((156.25 - 62.5 + 23) * 1e-9, abs=0.3e-9)


def test_bit_that_never_flips_fails_the_write():
    words = [0xffff]
    result = bench.write_windows(write_table(words, 0x0000, stuck_bit=5), 0x0000, words, VDDH)[0]
    assert not result["correct"] and not result["in_window"]


def test_write_table_with_missing_columns_fails():
    with pytest.raises(bench.BenchError):
        bench.write_windows(write_table([0x0001], 0)[:, :30], 0, [0x0001], VDDH)


def test_retention_floor_where_the_margin_falls_to_the_bar():
    supplies = [0.6 - 0.025 * k for k in range(23)]
    margins = [0.4 * (supply - 0.1) for supply in supplies]
    assert bench.retention_floor(supplies, margins, 0.04) == pytest.approx(0.2, abs=1e-6)
    assert bench.retention_floor(supplies[::-1], margins[::-1], 0.04) == pytest.approx(0.2, abs=1e-6)


def test_retention_floor_outside_the_sweep_fails():
    supplies = [0.6, 0.5, 0.4]
    with pytest.raises(bench.BenchError):
        bench.retention_floor(supplies, [0.2, 0.15, 0.1], 0.04)
    with pytest.raises(bench.BenchError):
        bench.retention_floor(supplies, [0.03, 0.02, 0.01], 0.04)


def test_write_floor_stops_at_the_first_failure():
    tried = []

    def works(level):
        tried.append(level)
        return level > 0.47 or level < 0.3

    assert bench.write_floor(works, 0.6, 0.1, 0.025) == pytest.approx(0.475)
    assert tried[-1] == pytest.approx(0.45)
    assert bench.write_floor(lambda level: False, 0.6, 0.1, 0.025) == 0.6
    assert bench.write_floor(lambda level: True, 0.6, 0.5, 0.025) == pytest.approx(0.5)


def test_transistor_run_covers_every_access(tmp_path):
    ops = tmp_path / "ops.txt"
    ops.write_text("# comment\nwrite 7 a5c3\nread 7\nidle 3\nwrite 7 5a3c  # again\nread 7\n")
    assert bench.transistor_stop_ns(ops) == (bench.TRANSISTOR_SETTLE_NS + bench.DRIVER_DELAY_NS
                                             + 4 * bench.TRANSISTOR_ACCESS_NS + 187.5)
    ops.write_text("write 7 a5c3\nsleep\nread 7\n")
    with pytest.raises(bench.BenchError):
        bench.transistor_stop_ns(ops)


def test_write_deck_writes_its_own_table_with_the_enables_of_the_phase_table():
    wires = {"wwl": 1e-15, "vvdd": 2e-15, "flt": 1e-15}
    wires.update({f"{line}{bit}": 14e-15 for line in ("wbl", "wblb") for bit in range(16)})
    access = ("sky130_fd_pr__nfet_01v8_lvt", 0.9, 0.5, 0.261, 2.38)
    deck = bench.write_deck("header.spice", "cells.spice", 0.575, VDDH, wires, access, "write_575mv")
    assert "wrdata write_575mv.txt " in deck
    wwl = next(line for line in deck.splitlines() if line.startswith("vwwl_en "))
    rise, fall = bench.WRITE_PHASES["wwl_en"]
    assert f" {bench.write_p0(0) + rise}n 0.0 " in wwl and f" {bench.write_p0(0) + fall}n {VDDH} " in wwl
    assert "xothers_wbl3 wbl3 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=13.5 " in deck
