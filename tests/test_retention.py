import numpy as np
import pytest

from sram_meas import retention, wrdata


def write(path, time, current, held=0.4):
    held = np.broadcast_to(held, time.shape)
    path.write_text("time i_vdd held_0_0\n"
                    + "\n".join(f"{t:.9e} {i:.9e} {h:.6f}" for t, i, h in zip(time, current, held)) + "\n")
    return path


def test_settled_current_is_its_mean(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 2001)
    current = 30e-9 + 2e-9 * np.sin(2 * np.pi * time / 1e-6)
    assert retention.main([str(write(tmp_path / "a.txt", time, current))]) == 0
    assert "i_vdd_na = 30.000" in capsys.readouterr().out


def test_the_last_window_is_used(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    current = np.where(time < 10e-6, 80e-9, 40e-9)
    waves = wrdata.load(write(tmp_path / "b.txt", time, current))
    assert retention.retention_current(waves, "i_vdd", 2e-6, 0.05) == pytest.approx(40e-9, rel=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_drifting_current_fails_either_way(tmp_path, rising):
    time = np.linspace(0, 20e-6, 2001)
    slope = 5e-9 / 2e-6 if rising else -5e-9 / 2e-6
    current = 40e-9 + slope * (time - 10e-6)
    waves = wrdata.load(write(tmp_path / "c.txt", time, current))
    with pytest.raises(wrdata.WaveformError, match="not settled"):
        retention.retention_current(waves, "i_vdd", 2e-6, 0.05)


def test_current_of_the_wrong_sign_fails(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    waves = wrdata.load(write(tmp_path / "d.txt", time, np.full_like(time, -30e-9)))
    with pytest.raises(wrdata.WaveformError, match="not drawn"):
        retention.retention_current(waves, "i_vdd", 2e-6, 0.05)


def test_short_or_missing_run_fails(tmp_path, capsys):
    time = np.linspace(0, 3e-6, 301)
    assert retention.main([str(write(tmp_path / "e.txt", time, np.full_like(time, 1e-9)))]) == 1
    assert retention.main([str(tmp_path / "none.txt")]) == 1
    assert "error" in capsys.readouterr().err


def test_array_at_its_metastable_point_fails(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 2001)
    assert retention.main([str(write(tmp_path / "f.txt", time, np.full_like(time, 87e-9), held=0.0))]) == 1
    assert "held_0_0 falls to 0.000 V" in capsys.readouterr().err


def test_cell_that_flips_on_the_way_fails(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    held = np.where(time < 12e-6, 0.4, -0.4)
    waves = wrdata.load(write(tmp_path / "g.txt", time, np.full_like(time, 30e-9), held=held))
    with pytest.raises(wrdata.WaveformError, match="below 0.2 V"):
        retention.check_held(waves, 0.2)


def test_waveform_without_held_cells_fails(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 2001)
    path = tmp_path / "h.txt"
    path.write_text("time i_vdd\n" + "\n".join(f"{t:.9e} 3e-08" for t in time) + "\n")
    assert retention.main([str(path)]) == 1
    assert "no held cell" in capsys.readouterr().err
