import pytest

from benches.post import states
from tools import sweep_report

TAGS = ["100n", "1u", "2u", "5u", "10u"]
COMMAND = "signoff sim signoff/eismark.toml sweep --corner tt,ss_cold,ff_hot --samples 2 -j 3 --out build/sweep"


def checkerboard():
    return {(r, c): (r + c) % 2 for r in range(16) for c in range(16)}


def write_run(folder, flipped, unresolved=(), late=()):
    """A run folder of one corner: flipped maps a ramp's tag to the cells that differ from 100 ns."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    ready = []
    for tag in TAGS:
        bits = checkerboard()
        for key in flipped.get(tag, []):
            bits[key] ^= 1
        lines = ["start 1.2e-05"]
        for (row, column), bit in bits.items():
            q, qb = (1.8, 0.0) if bit else (0.0, 1.8)
            if tag in unresolved and (row, column) == (5, 5):
                q, qb = 0.91, 0.89
            lines.append(f"cell {row} {column} {q} {qb} 0.003 0.001")
        (folder / f"sweep_{tag}.txt").write_text("\n".join(lines) + "\n")
        rise, level = (3e-05, 0.0) if tag in late else (1.5e-05, 1.8)
        ready.append(f"ready {tag} {rise} 2.9e-05 {level} 1.8")
    (folder / "sweep_ready.txt").write_text("\n".join(ready) + "\n")


def write_sweep(runs):
    write_run(runs / "spec/sweep/tt_sample_1", {"1u": [(0, 0), (3, 4)], "10u": [(0, 0), (3, 4), (15, 15)]})
    write_run(runs / "spec/sweep/ss_cold_sample_1", {"5u": [(7, 1)]})
    write_run(runs / "spec/sweep/ff_hot_sample_1", {})


def report(tmp_path, *extra):
    page = tmp_path / "ramp-sweep.md"
    status = sweep_report.main(["sweep_report.py", str(tmp_path / "runs"), str(page), "--command", COMMAND,
                                "--commit", "abc1234", *extra])
    return status, page.read_text()


def test_known_flips(tmp_path):
    write_sweep(tmp_path / "runs")
    status, page = report(tmp_path)
    assert status == 0
    assert "| Board ramp | tt | ss_cold | ff_hot |" in page
    assert "| 100 ns | reference | reference | reference |" in page
    assert "| 1 us | 2 (0.78%) | 0 (0.00%) | 0 (0.00%) |" in page
    assert "| 5 us | 0 (0.00%) | 1 (0.39%) | 0 (0.00%) |" in page
    assert "| 10 us | 3 (1.17%) | 0 (0.00%) | 0 (0.00%) |" in page
    assert "commit abc1234" in page and COMMAND in page
    assert "failed" not in page


def test_garbled_line_fails(tmp_path, capsys):
    write_sweep(tmp_path / "runs")
    path = tmp_path / "runs/spec/sweep/ss_cold_sample_1/sweep_5u.txt"
    path.write_text(path.read_text().replace("cell 7 1 ", "cell 7 1 garbage ", 1))
    status, page = report(tmp_path)
    assert status == 1
    assert "| 5 us | 0 (0.00%) | run failed | 0 (0.00%) |" in page
    assert "sweep_5u.txt:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    write_sweep(tmp_path / "runs")
    (tmp_path / "runs/spec/sweep/ff_hot_sample_1/sweep_ready.txt").unlink()
    status, page = report(tmp_path)
    assert status == 1
    assert "ff_hot: the run failed" in page
    assert "sweep_ready.txt" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path):
    write_run(tmp_path / "runs/spec/sweep/tt_sample_1", {})
    status, page = report(tmp_path)
    assert status == 1
    assert "ss_cold: the run failed" in page and "ff_hot: the run failed" in page


def test_unresolved_cell_and_late_ready_fail(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs / "spec/sweep/tt_sample_1", {}, unresolved=["2u"], late=["10u"])
    write_run(runs / "spec/sweep/ss_cold_sample_1", {})
    write_run(runs / "spec/sweep/ff_hot_sample_1", {})
    status, page = report(tmp_path)
    assert status == 1
    assert "tt, 2 us ramp: 1 cells unresolved at the sample" in page
    assert "tt, 10 us ramp: RDY not up before the sample" in page


def test_failed_simulation_fails(tmp_path):
    write_sweep(tmp_path / "runs")
    status, page = report(tmp_path, "--status", "1")
    assert status == 1
    assert "signoff sim exited with status 1" in page


def test_post_figures(tmp_path):
    write_sweep(tmp_path / "runs")
    figures = states.sweep(tmp_path / "runs/spec/sweep/tt_sample_1")
    assert figures["flips_1u"] == 2 and figures["flips_2u"] == 0 and figures["flips_10u"] == 3
    assert figures["unresolved"] == 0 and figures["rdy_late"] == 0
    assert figures["rdy_margin_us"] == pytest.approx(14.0)
