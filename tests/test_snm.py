import numpy as np
import pytest

from sram_meas import snm


def step_inverter(threshold, supply=1.0, points=2001, width=1e-3):
    """Near-ideal inverter falling from supply to 0 at threshold."""
    x = np.linspace(0.0, supply, points)
    y = supply * np.clip((threshold + width / 2 - x) / width, 0.0, 1.0)
    return x, y


def write_curve(path, x, y, names=("v-sweep", "v(x1.qb)")):
    lines = [" ".join(names)] + [f"{a:.9e} {b:.9e}" for a, b in zip(x, y)]
    path.write_text("\n".join(lines) + "\n")


def test_step_inverters_give_known_squares():
    # q-forced inverter trips at 0.3 V, the other at 0.2 V (1 V supply):
    # lobe with q low is min(0.3, 1 - 0.2), lobe with q high is min(1 - 0.3, 0.2)
    upper_left, lower_right = snm.lobe_squares(step_inverter(0.3), step_inverter(0.2))
    assert upper_left == pytest.approx(0.3, abs=3e-3)
    assert lower_right == pytest.approx(0.2, abs=3e-3)


def test_worst_lobe_in_both_orders(tmp_path, capsys):
    for forward, backward, expected in ((0.3, 0.2, 200.0), (0.2, 0.3, 200.0), (0.45, 0.4, 400.0)):
        write_curve(tmp_path / "butterfly_q.txt", *step_inverter(forward))
        write_curve(tmp_path / "butterfly_qb.txt", *step_inverter(backward), names=("v-sweep", "v(x1.q)"))
        assert snm.main([str(tmp_path)]) == 0
        figure = capsys.readouterr().out.splitlines()[-1]
        assert figure.startswith("snm_mv = ")
        assert float(figure.split("=")[1]) == pytest.approx(expected, abs=3.0)


def test_lobes_swap_with_the_curves():
    upper_left, lower_right = snm.lobe_squares(step_inverter(0.2), step_inverter(0.3))
    assert upper_left == pytest.approx(0.2, abs=3e-3)
    assert lower_right == pytest.approx(0.3, abs=3e-3)


def test_monostable_pair_has_no_lobe():
    # two inverters with a gain of 0.5 cross once, at 0.5 V
    x = np.linspace(0.0, 1.0, 1001)
    y = 0.75 - 0.5 * x
    upper_left, lower_right = snm.lobe_squares((x, y), (x, y))
    assert min(upper_left, lower_right) <= 1e-3


def test_missing_curve_fails(tmp_path):
    write_curve(tmp_path / "butterfly_q.txt", *step_inverter(0.5))
    assert snm.main([str(tmp_path)]) != 0


def test_garbled_curve_fails(tmp_path):
    write_curve(tmp_path / "butterfly_q.txt", *step_inverter(0.5))
    (tmp_path / "butterfly_qb.txt").write_text("v-sweep v(x1.q)\n0.0 0.4\n0.1 nan-ish\n")
    assert snm.main([str(tmp_path)]) != 0


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) != 0
