import numpy as np
import pytest

from sram_meas import reads, wrdata

STEP = 1e-9
VDD = 0.6


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")
    return path


def ramp(time, start, duration, low, high):
    return np.clip((time - start) / duration, 0, 1) * (high - low) + low


def macro_run(tmp_path, word=0xA5C3, slow_bit=None, slow_delay=150e-9, wrong_bit=None):
    """One read from 100 ns to 600 ns; every bit settles 40 ns after the edge, slow_bit later."""
    time = np.arange(0, 800e-9, STEP)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    columns["v(strobe)"] = np.where((time >= 100e-9) & (time < 600e-9), 1.8, 0.0)
    for bit in range(16):
        value = (word >> bit) & 1
        columns[f"v(expected{bit})"] = np.full_like(time, 1.8 * value)
        shown = value ^ (1 if bit == wrong_bit else 0)
        delay = slow_delay if bit == slow_bit else 40e-9
        columns[f"v(dout{bit})"] = ramp(time, 100e-9 + delay - 10e-9, 20e-9, VDD * (1 - shown), VDD * shown)
    return write(tmp_path / "run.txt", columns)


def test_clean_read_has_known_access_time(tmp_path):
    result = reads.evaluate(wrdata.load(macro_run(tmp_path)))
    assert len(result) == 1
    assert result[0].errors == 0
    # a 20 ns ramp from 90 ns after the edge is within 10% of the rail at 90 + 0.9 * 20 = 108 ns
    assert result[0].access == pytest.approx(48e-9, abs=1.5e-9)


def test_slowest_bit_sets_access_time(tmp_path):
    result = reads.evaluate(wrdata.load(macro_run(tmp_path, slow_bit=11)))
    assert result[0].access == pytest.approx(158e-9, abs=1.5e-9)


def test_wrong_bit_counts_once_and_voids_access(tmp_path):
    result = reads.evaluate(wrdata.load(macro_run(tmp_path, wrong_bit=3)))
    assert result[0].errors == 1
    assert result[0].access == pytest.approx(500e-9, abs=2e-9)


def test_worst_read_is_reported_in_both_orders(tmp_path, capsys):
    time = np.arange(0, 1400e-9, STEP)
    for slow_first in (True, False):
        delays = (150e-9, 40e-9) if slow_first else (40e-9, 150e-9)
        columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(strobe)": np.zeros_like(time)}
        for start in (100e-9, 700e-9):
            columns["v(strobe)"][(time >= start) & (time < start + 500e-9)] = 1.8
        for bit in range(16):
            columns[f"v(expected{bit})"] = np.where(time < 650e-9, 1.8, 0.0)
            first = ramp(time, 100e-9 + delays[0] - 10e-9, 20e-9, 0, VDD)
            second = ramp(time, 700e-9 + delays[1] - 10e-9, 20e-9, 0, VDD)
            columns[f"v(dout{bit})"] = np.where(time < 650e-9, first, VDD - second)
        path = write(tmp_path / f"two{slow_first}.txt", columns)
        assert reads.main([str(path)]) == 0
        printed = capsys.readouterr().out
        assert "bit_errors = 0" in printed
        assert "t_access_ns = 158" in printed


def test_falling_data_is_timed_to_the_low_rail(tmp_path):
    time = np.arange(0, 800e-9, STEP)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    columns["v(strobe)"] = np.where((time >= 100e-9) & (time < 600e-9), 1.8, 0.0)
    for bit in range(16):
        columns[f"v(expected{bit})"] = np.zeros_like(time)
        columns[f"v(dout{bit})"] = ramp(time, 200e-9, 100e-9, VDD, 0)
    result = reads.evaluate(wrdata.load(write(tmp_path / "fall.txt", columns)))
    # inside 0.06 V of ground at 200 + 90 = 290 ns
    assert result[0].access == pytest.approx(190e-9, abs=1.5e-9)


def sleep_run(tmp_path, lower_at, asleep_from, first_word_wrong=False):
    time = np.arange(0, 3000e-9, STEP)
    columns = {"time": time}
    columns["v(rst_n)"] = np.where(time < 100e-9, 0.0, 1.8)
    # the supply ramps up during reset, before the rules apply
    columns["v(vdd)"] = np.where((time > lower_at) & (time < 1200e-9), 0.4, VDD)
    columns["v(vdd)"][time < 20e-9] = 0.1
    columns["v(asleep)"] = np.where((time > asleep_from) & (time < 1300e-9), 1.8, 0.0)
    columns["v(sleep)"] = np.where((time > 200e-9) & (time < 1300e-9), 1.8, 0.0)
    columns["v(strobe)"] = np.zeros_like(time)
    for start in (1800e-9, 2400e-9):
        columns["v(strobe)"][(time >= start) & (time < start + 500e-9)] = 1.8
    for bit in range(16):
        columns[f"v(expected{bit})"] = np.full_like(time, 1.8)
        settle = ramp(time, 1800e-9 + 30e-9, 20e-9, 0, VDD)
        if first_word_wrong:
            settle = np.where(time < 2400e-9, 0.0, ramp(time, 2400e-9 + 30e-9, 20e-9, 0, VDD))
        columns[f"v(dout{bit})"] = settle
    return write(tmp_path / "sleep.txt", columns)


def test_wake_time_counts_from_sleep_release(tmp_path, capsys):
    assert reads.main([str(sleep_run(tmp_path, 400e-9, 300e-9)), "--wake"]) == 0
    printed = capsys.readouterr().out
    # release at 1300 ns, first read at 1800 ns settles 48 ns later
    assert "t_wake_ns = 548" in printed


def test_wake_time_skips_a_wrong_first_read(tmp_path):
    path = sleep_run(tmp_path, 400e-9, 300e-9, first_word_wrong=True)
    waves = wrdata.load(path)
    assert reads.wake_time(waves, reads.evaluate(waves)) == pytest.approx(1148e-9, abs=2e-9)


def test_supply_lowered_before_asleep_fails(tmp_path, capsys):
    assert reads.main([str(sleep_run(tmp_path, 400e-9, 500e-9)), "--wake"]) == 1
    assert "while asleep is low" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n", "time v(a)\n0 1\n1e-9 x\n2e-9 1\n",
                                  "time v(a)\n0 1\n1e-9 1 2\n2e-9 1\n", "v(a) time\n0 1\n1 2\n2 3\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(wrdata.WaveformError):
        wrdata.load(path)


def test_missing_file_and_signal_fail(tmp_path, capsys):
    assert reads.main([str(tmp_path / "none.txt")]) == 1
    path = write(tmp_path / "short.txt", {"time": np.arange(4) * STEP, "v(strobe)": np.zeros(4)})
    assert reads.main([str(path)]) == 1
    assert "error" in capsys.readouterr().err


def with_run_status(path, done=1.8, unknown=0.0):
    waves = wrdata.load(path)
    columns = dict(waves.columns)
    columns["v(done)"] = np.full_like(waves.time, 0.0)
    columns["v(done)"][-5:] = done
    columns["v(rst_n)"] = np.where(waves.time < 50e-9, 0.0, 1.8)
    # outputs are unknown until the first clock edge in reset, which is allowed
    columns["v(unknown)"] = np.where(waves.time < 20e-9, 1.8, unknown)
    return write(path, columns)


def test_run_check_counts_planned_reads(tmp_path, capsys):
    path = with_run_status(macro_run(tmp_path))
    ops = tmp_path / "one.ops"
    ops.write_text("# one word\nwrite 3 a5c3\nread 3\n")
    assert reads.main([str(path), "--ops", str(ops)]) == 0
    ops.write_text("write 3 a5c3\nread 3\nread 3 # the second read never ran\n")
    assert reads.main([str(path), "--ops", str(ops)]) == 1
    assert "1 reads ran, 2 planned" in capsys.readouterr().err


@pytest.mark.parametrize("done, unknown, message", [(0.0, 0.0, "did not finish"), (1.8, 1.8, "unknown")])
def test_run_check_fails_an_unfinished_or_unknown_run(tmp_path, capsys, done, unknown, message):
    path = with_run_status(macro_run(tmp_path), done=done, unknown=unknown)
    ops = tmp_path / "one.ops"
    ops.write_text("read 3\n")
    assert reads.main([str(path), "--ops", str(ops)]) == 1
    assert message in capsys.readouterr().err


def test_missing_ops_file_fails(tmp_path):
    path = with_run_status(macro_run(tmp_path))
    assert reads.main([str(path), "--ops", str(tmp_path / "none.ops")]) == 1
