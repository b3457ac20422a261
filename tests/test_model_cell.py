import math

import numpy as np
import pytest

from model import cell

# pull-ups +1 and -1, pull-downs 0.1, access devices 0.01
FIGURES = cell.CellFigures((1.0, -1.0, 0.1, -0.1, 0.01, -0.01), 0.005)


def row(**delvto):
    return [delvto.get(device, 0.0) for device in cell.DEVICES]


def phi(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def test_normal_cdf_known_values():
    assert cell.normal_cdf(0.0) == pytest.approx(0.5, abs=1e-15)
    assert cell.normal_cdf(1.0) == pytest.approx(0.8413447461, abs=1e-9)
    assert cell.normal_cdf(-1.959963985) == pytest.approx(0.025, abs=1e-9)


def test_stronger_left_pull_up_leans_to_one():
    # a pMOS delvto of +10 mV lowers |Vt|, so Q wins: V_os = 10 mV, two sigma
    p = cell.p_one([row(pl=0.010), row(pr=0.010)], FIGURES)
    assert p[0] == pytest.approx(phi(2.0), abs=1e-12)
    assert p[1] == pytest.approx(phi(-2.0), abs=1e-12)


def test_weaker_left_pull_down_leans_to_one():
    # nMOS delvto of +50 mV through 0.1 gives 5 mV, one sigma
    p = cell.p_one([row(nl=0.050), row(nr=0.050)], FIGURES)
    assert p[0] == pytest.approx(phi(1.0), abs=1e-12)
    assert p[1] == pytest.approx(phi(-1.0), abs=1e-12)


def test_offset_adds_every_device():
    delvto = [row(pl=0.003, pr=-0.002, nl=0.010, nr=0.020, al=0.1, ar=0.3)]
    expected = 0.003 + 0.002 + 0.001 - 0.002 + 0.001 - 0.003
    assert cell.offset(delvto, FIGURES)[0] == pytest.approx(expected, abs=1e-15)


def test_aging_weakens_the_conducting_pull_up():
    delvto = np.array([row(pl=0.001, pr=0.002)])
    one = cell.aged(delvto, 1)
    zero = cell.aged(delvto, 0)
    assert one[0, 0] == pytest.approx(0.001 - 0.020)
    assert one[0, 1] == pytest.approx(0.002)
    assert zero[0, 0] == pytest.approx(0.001)
    assert zero[0, 1] == pytest.approx(0.002 - 0.020)
    assert delvto[0, 0] == 0.001


def test_aging_pushes_toward_the_other_value():
    # V_os = +10 mV; holding 1 ages the left pull-up by 20 mV, leaving -10 mV
    delvto = [row(pl=0.010)]
    assert cell.p_one(cell.aged(delvto, 1), FIGURES)[0] == pytest.approx(phi(-2.0), abs=1e-12)
    assert cell.p_one(cell.aged(delvto, 0), FIGURES)[0] == pytest.approx(phi(6.0), abs=1e-12)


def test_flip_probability_known_value():
    figures = cell.CellFigures((1.0, -1.0, 0, 0, 0, 0), 0.010)
    # V_os = 10 mV, sigma 10 mV: fresh phi(1), aged after a 1 gives -10 mV, after a 0 gives 30 mV
    expected = phi(1) * (1 - phi(-1)) + (1 - phi(1)) * phi(3)
    assert cell.flip_probability([row(pl=0.010)], figures)[0] == pytest.approx(expected, abs=1e-12)


def test_flips_are_the_cells_within_the_shift():
    figures = cell.CellFigures((1.0, -1.0, 0, 0, 0, 0), 1e-5)
    delvto = [row(pl=0.005), row(pr=0.005), row(pl=0.030), row(pr=0.030), row(pl=0.019), row(pl=0.021)]
    flips = cell.flip_probability(delvto, figures)
    assert flips == pytest.approx([1, 1, 0, 0, 1, 0], abs=1e-9)


def test_prediction_of_a_mirrored_pair():
    figures = cell.CellFigures((1.0, -1.0, 0, 0, 0, 0), 1e-5)
    prediction = cell.predict([row(pl=0.010), row(pr=0.010), row(pl=0.040), row(pr=0.040)], figures)
    assert prediction.ones_fraction == pytest.approx(0.5)
    assert prediction.flip_fraction == pytest.approx(0.5)
    assert prediction.p_intra == pytest.approx(0.0, abs=1e-12)


def test_sensitive_probability_in_both_orders():
    n = 2
    expected = 0.9**2 * 0.9**2 + 0.1**2 * 0.1**2
    assert cell.sensitive_probability(0.9, 0.1, n) == pytest.approx(expected)
    assert cell.sensitive_probability(0.1, 0.9, n) == pytest.approx(expected)
    assert cell.sensitive_probability(1.0, 1.0, n) == 0
    assert cell.sensitive_probability(0.5, 0.5, 1) == pytest.approx(0.5)


def test_selection_from_readings():
    room = np.array([[1, 0, 1, 1], [1, 0, 0, 1]])
    hot = np.array([[0, 1, 0, 1], [0, 1, 0, 1]])
    # cell 0: 1 then 0, cell 1: 0 then 1, cell 2 unstable at room, cell 3 the same hot
    assert list(cell.select_sensitive(room, hot)) == [True, True, False, False]


@pytest.mark.parametrize(
    "room, hot",
    [([[1, 2]], [[0, 1]]), ([[1, 0]], [[0, 1], [0, 1]]), ([1, 0], [0, 1])],
)
def test_garbled_readings_fail(room, hot):
    with pytest.raises(ValueError):
        cell.select_sensitive(room, hot)


def test_detector_rates_weight_the_selected_cells():
    room = cell.CellFigures((1.0, -1.0, 0, 0, 0, 0), 1e-4)
    # hot reverses the cell offset, so every cell is selected and every fresh value is stable
    hot = cell.CellFigures((-1.0, 1.0, 0, 0, 0, 0), 1e-4)
    count, intra, inter = cell.sensitive_detector_rates(
        [row(pl=0.010), row(pr=0.010), row(pl=0.050)], room, hot, 5
    )
    assert count == pytest.approx(3)
    assert intra == pytest.approx(0, abs=1e-9)
    assert inter == pytest.approx(2 / 3)


def test_missing_figure_fails():
    figures = {f"sens_{d}": 0.1 for d in cell.DEVICES}
    with pytest.raises(ValueError, match="sigma_n_mv"):
        cell.CellFigures.from_figures(figures)
    figures["sigma_n_mv"] = 2.0
    with pytest.raises(ValueError, match="sens_pl_hot"):
        cell.CellFigures.from_figures(figures, suffix="_hot")
    assert cell.CellFigures.from_figures(figures).sigma_n == pytest.approx(0.002)


@pytest.mark.parametrize("sigma", [0.0, -1e-3, float("nan")])
def test_bad_noise_fails(sigma):
    with pytest.raises(ValueError):
        cell.CellFigures((1.0, -1.0, 0, 0, 0, 0), sigma)


@pytest.mark.parametrize("delvto", [[[0.0] * 5], [[float("nan")] * 6], [0.0] * 6])
def test_bad_thresholds_fail(delvto):
    with pytest.raises(ValueError):
        cell.p_one(delvto, FIGURES)
