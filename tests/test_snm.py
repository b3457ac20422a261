import numpy as np
import pytest

from benches.post import snm


def step_like(vdd, trip, gain=5000.0, points=3601):
    x = np.linspace(0, vdd, points)
    y = vdd / (1 + np.exp(np.clip(gain * (x - trip), -50, 50)))
    return x, y


def write(path, x1, y1, x2, y2):
    rows = [f"{a} {a} {a} {b} {a} {c} {a} {d}" for a, b, c, d in zip(x1, y1, x2, y2)]
    path.write_text("\n".join(rows) + "\n")


def test_ideal_inverters_give_half_the_supply():
    x, y = step_like(1.8, 0.9)
    assert snm.snm_mv(x, y, x, y) == pytest.approx(900, abs=15)


def test_smaller_lobe_is_taken_in_both_orders():
    x, y_low = step_like(1.8, 0.6)
    _, y_high = step_like(1.8, 1.2)
    # trip points 0.6 and 1.2: lobes of 0.6 and 1.2 V
    assert snm.snm_mv(x, y_low, x, y_high) == pytest.approx(600, abs=15)
    assert snm.snm_mv(x, y_high, x, y_low) == pytest.approx(600, abs=15)


def test_linear_inverters_have_known_margin():
    # Slope -2 through (0.9, 0.9), clamped to the rails. The largest square has its
    # lower-left corner at (0, 1.35) on the mirrored curve and its upper-right corner
    # at (0.45, 1.8) on the other, so the margin is 0.45 V.
    x = np.linspace(0, 1.8, 1801)
    y = np.clip(0.9 - 2.0 * (x - 0.9), 0, 1.8)
    assert snm.snm_mv(x, y, x, y) == pytest.approx(450, abs=5)


def test_monostable_cell_has_no_margin():
    x, y = step_like(1.8, 0.9)
    # half 2 stuck high gives a single crossing
    assert snm.snm_mv(x, y, x, np.full_like(x, 1.8) - 1e-4 * x) == pytest.approx(0, abs=1)


def test_file_round_trip(tmp_path):
    x, y = step_like(1.8, 0.9)
    write(tmp_path / "butterfly.txt", x, y, x, y)
    assert snm.snm_mv(*snm.read_butterfly(tmp_path / "butterfly.txt")) == pytest.approx(900, abs=15)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "butterfly.txt").write_text("0 0 0 1.8\nnot numbers at all here ok\n")
    with pytest.raises(ValueError):
        snm.read_butterfly(tmp_path / "butterfly.txt")


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main() == 1
    assert "read_snm_mv" not in capsys.readouterr().out
