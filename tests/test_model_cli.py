import pytest

from model import __main__ as cli
from model import files

FIGURES = """sens_pl = 1
sens_pr = -1
sens_nl = 0.1
sens_nr = -0.1
sens_al = 0.01
sens_ar = -0.01
sigma_n_mv = 0.01
decision_supply_v = 0.74
"""

CELLS = """cell,pl,pr,nl,nr,al,ar
xc0_0,0.010,0,0,0,0,0
xc0_1,0,0.010,0,0,0,0
xc0_2,0.040,0,0,0,0,0
xc0_3,0,0,0,0.500e-1,0,0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def run(tmp_path, capsys, cells=CELLS, figures=FIGURES, extra=()):
    code = cli.main(["--thresholds", write(tmp_path, "cells.csv", cells),
                     "--figures", write(tmp_path, "figures.txt", figures), *extra])
    out = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {name: float(value) for name, value in values.items()}, out.err


def test_known_array(tmp_path, capsys):
    # offsets +10, -10, +40 and -5 mV with almost no noise: two ones, and the
    # cells within 20 mV of balance flip (the first, second and fourth)
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["cells"] == 4
    assert values["ones_pct"] == pytest.approx(50.0, abs=1e-6)
    assert values["flip_pct"] == pytest.approx(75.0, abs=1e-6)


def test_smaller_shift_flips_fewer(tmp_path, capsys):
    code, values, _ = run(tmp_path, capsys, extra=["--shift", "0.007"])
    assert code == 0
    assert values["flip_pct"] == pytest.approx(25.0, abs=1e-6)


def test_hot_figures_give_the_detector(tmp_path, capsys):
    figures = FIGURES.replace("sigma_n_mv = 0.01", "sigma_n_mv = 1")
    hot = "".join(line.replace(" =", "_hot =") for line in figures.splitlines(True))
    # the hot weights are reversed, so every cell is aging-sensitive unless it sits near balance
    for name in ("pl", "pr", "nl", "nr"):
        hot = hot.replace(f"sens_{name}_hot = -", f"sens_{name}_hot = +").replace(f"sens_{name}_hot = 0", f"sens_{name}_hot = -0")
    hot = hot.replace("sens_pl_hot = 1", "sens_pl_hot = -1")
    code, values, _ = run(tmp_path, capsys, figures=figures + hot)
    assert code == 0
    # offsets of 10, 10, 40 and 5 mV against 1 mV of noise and ten readings each
    assert values["sensitive_cells"] == pytest.approx(4.0, abs=1e-4)
    assert values["sensitive_p_inter"] == pytest.approx(0.75, abs=1e-4)
    assert 0 < values["sensitive_p_intra"] < 1e-5
    assert values["sensitive_response_bits"] >= 1
    assert values["sensitive_eer"] < 1e-3


def test_no_sensitive_cells_gives_no_sensitive_detector(tmp_path, capsys):
    hot = "".join(line.replace(" =", "_hot =") for line in FIGURES.splitlines(True))
    code, values, _ = run(tmp_path, capsys, figures=FIGURES + hot)
    assert code == 0
    assert values["sensitive_cells"] == pytest.approx(0, abs=1e-9)
    assert "sensitive_p_inter" not in values and "sensitive_response_bits" not in values


def test_whole_array_detector_known_answer(tmp_path, capsys):
    # one cell near balance gives p_intra, the others are stable
    cells = CELLS + "xc0_4,0.00001,0,0,0,0,0\n"
    figures = FIGURES.replace("sigma_n_mv = 0.01", "sigma_n_mv = 1")
    code, values, _ = run(tmp_path, capsys, cells=cells, figures=figures)
    assert code == 0
    assert values["p_intra"] == pytest.approx(0.1, rel=1e-3)
    assert values["response_bits"] >= 1


@pytest.mark.parametrize(
    "cells",
    [
        "cell,pl,pr,nl,nr,al\nxc0_0,0,0,0,0,0\n",
        "cell,pl,pr,nl,nr,al,ar\nxc0_0,0,0,0,0,0\n",
        "cell,pl,pr,nl,nr,al,ar\nxc0_0,0,zero,0,0,0,0\n",
        "cell,pl,pr,nl,nr,al,ar\nxc0_0,0,nan,0,0,0,0\n",
        "cell,pl,pr,nl,nr,al,ar\nxc0_0,0,12,0,0,0,0\n",
        "cell,pl,pr,nl,nr,al,ar\nxc0_0,0,0,0,0,0,0\nxc0_0,0,0,0,0,0,0\n",
        "cell,pl,pr,nl,nr,al,ar\n",
        "",
    ],
)
def test_garbled_thresholds_fail(tmp_path, capsys, cells):
    code, values, error = run(tmp_path, capsys, cells=cells)
    assert code == 1
    assert values == {}
    assert error.startswith("model:")


@pytest.mark.parametrize(
    "figures",
    [
        FIGURES.replace("sens_nl = 0.1", "sens_nl = abc"),
        FIGURES.replace("sens_nl = 0.1", "sens_nl 0.1"),
        FIGURES.replace("sens_nl = 0.1\n", ""),
        FIGURES.replace("sigma_n_mv = 0.01", "sigma_n_mv = 0"),
        FIGURES + "sens_nl = 0.2\n",
        "",
    ],
)
def test_garbled_figures_fail(tmp_path, capsys, figures):
    code, values, _ = run(tmp_path, capsys, figures=figures)
    assert code == 1
    assert values == {}


def test_missing_file_fails(tmp_path, capsys):
    code = cli.main(["--thresholds", str(tmp_path / "none.csv"), "--figures", write(tmp_path, "f.txt", FIGURES)])
    assert code == 1
    assert capsys.readouterr().out == ""


def test_reader_keeps_other_figures(tmp_path):
    figures = files.read_figures(write(tmp_path, "f.txt", "# bench figures\n" + FIGURES))
    assert figures["decision_supply_v"] == 0.74
    assert figures["sens_ar"] == -0.01
