import math

import numpy as np
import pytest

from benches.post import cellnoise


def ladder_states(sensitivity, group):
    """States a noiseless ladder would show for a device of the given sensitivity."""
    states = {}
    for cell, stepped, reference, offset in cellnoise.ladder():
        if stepped is None:
            lean = -offset
        else:
            pull = offset if reference == "pl" else -offset
            lean = (sensitivity[stepped] if stepped == group or group is None else 0.0) * cellnoise.STEP + pull
        states[cell] = int(lean > 0)
    return states


def test_falling_and_rising_steps():
    offsets = list(np.arange(12) * 1.0)
    falling = [1] * 7 + [0] * 5
    rising = [0] * 4 + [1] * 8
    # the change sits halfway between rungs 6 and 7, and between 3 and 4
    assert cellnoise.transition(offsets, falling, rising=False) == pytest.approx(6.5)
    assert cellnoise.transition(offsets, rising, rising=True) == pytest.approx(3.5)


def test_scatter_at_the_change_is_counted():
    offsets = list(np.arange(12) * 1.0)
    states = [1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0]
    assert cellnoise.transition(offsets, states, rising=False) == pytest.approx(5.5)
    states = [1, 1, 1, 1, 1, None, 0, 0, 0, 0, 0, 0]
    assert cellnoise.transition(offsets, states, rising=False) == pytest.approx(5.0)


@pytest.mark.parametrize(
    "states",
    [
        [1] * 12,
        [0] * 6 + [1] * 6,
        [1, 1, 0] + [1] * 4 + [0] * 5,
        [1] * 10 + [0, 0],
    ],
)
def test_broken_ladders_fail(states):
    with pytest.raises(ValueError):
        cellnoise.transition(list(np.arange(12) * 1.0), states, rising=False)


def test_wide_scatter_fails():
    states = [1, 1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        cellnoise.transition(list(np.arange(len(states)) * 1.0), states, rising=False, spread=8)


def test_sensitivities_recovered_from_a_clean_array():
    truth = {"nl": 0.07, "al": 0.004, "nr": -0.05, "ar": -0.011}
    found = cellnoise.sensitivities(ladder_states(truth, None))
    resolution = cellnoise.RUNG / cellnoise.STEP
    assert found["pl"] == 1.0 and found["pr"] == -1.0
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, abs=resolution)


def test_swapped_sign_is_seen():
    found = cellnoise.sensitivities(ladder_states({"nl": -0.07, "al": 0.0, "nr": 0.07, "ar": 0.0}, None))
    assert found["nl"] < -0.05 and found["nr"] > 0.05


def test_regeneration_noise_of_a_single_pole_loop():
    # white input current i0 through H0 / (1 + j f / fp): the integral is i0 sqrt(pi fp / 2)
    frequency = np.logspace(3, 11, 801)
    i0, h0, pole, gm = 1e-13, 5e6, 5e6, 4e-8
    transfer = h0 / np.sqrt(1 + (frequency / pole) ** 2)
    inoise = np.full_like(frequency, i0)
    sigma, bandwidth = cellnoise.regeneration_noise(frequency, inoise * transfer, inoise, gm)
    assert sigma == pytest.approx(i0 * math.sqrt(math.pi * pole / 2) / gm, rel=0.01)
    assert bandwidth == pytest.approx(pole, rel=0.03)


def test_regeneration_noise_needs_a_falling_response():
    frequency = np.logspace(3, 6, 40)
    flat = np.full_like(frequency, 1e-6)
    with pytest.raises(ValueError):
        cellnoise.regeneration_noise(frequency, flat, flat * 1e-7, 1e-8)
    with pytest.raises(ValueError):
        cellnoise.regeneration_noise(frequency, flat, flat * 1e-7, 0.0)


def write_outcomes(path, states, supply=1.8):
    names = ["time", "v(vdda)"] + [f"v(xarr.{cell}.q)" for cell, *_ in cellnoise.ladder()]
    last = [1.4e-5, supply] + [supply if states[cell] else 0.0 for cell, *_ in cellnoise.ladder()]
    first = [0.0] * len(names)
    path.write_text("\n".join([" ".join(names), " ".join(map(str, first)), " ".join(map(str, last))]) + "\n")


def test_outcome_file_round_trip(tmp_path):
    states = ladder_states({"nl": 0.07, "al": 0.004, "nr": -0.05, "ar": -0.011}, None)
    write_outcomes(tmp_path / "outcome.txt", states)
    assert cellnoise.read_outcomes(tmp_path / "outcome.txt") == states


def test_unpowered_array_fails(tmp_path):
    states = ladder_states({"nl": 0.07, "al": 0.0, "nr": -0.07, "ar": 0.0}, None)
    write_outcomes(tmp_path / "outcome.txt", states, supply=0.4)
    with pytest.raises(ValueError):
        cellnoise.read_outcomes(tmp_path / "outcome.txt")


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum inoise_spectrum\n1e3 1e-6\n")
    with pytest.raises(ValueError):
        cellnoise.read_noise(path)
    path.write_text("1e3 1e-6 1e-13\n" * 30)
    with pytest.raises(ValueError):
        cellnoise.read_noise(path)


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cellnoise.main() == 1
    assert capsys.readouterr().out == ""
