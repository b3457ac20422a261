"""Figure reading of the sequencer logic bench."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "run_logic", Path(__file__).resolve().parents[1] / "benches" / "logic" / "run_logic.py")
run_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_logic)


def test_reads_the_named_count():
    log = "checks = 6507\nfailures = 3\nrtl/eismark_seq_tb.sv:263: $finish called\n"
    assert run_logic.read_count(log, "failures") == 3
    assert run_logic.read_count(log, "checks") == 6507


def test_ignores_a_longer_name():
    log = "samples = 736\nreset_unknowns = 7\n"
    assert run_logic.read_count(log, "reset_unknowns") == 7
    with pytest.raises(run_logic.BenchError):
        run_logic.read_count(log, "unknowns")


def test_missing_line_fails():
    with pytest.raises(run_logic.BenchError):
        run_logic.read_count("FAIL: watchdog expired\n", "failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "2.5", "3 4"])
def test_garbled_count_fails(value):
    with pytest.raises(run_logic.BenchError):
        run_logic.read_count(f"failures = {value}\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(run_logic.BenchError):
        run_logic.read_count("failures = 0\nfailures = 2\n", "failures")


def test_simulation_that_never_finishes_fails(tmp_path):
    bench = tmp_path / "silent_tb.sv"
    bench.write_text("module silent_tb; initial $finish; endmodule\n")
    with pytest.raises(run_logic.BenchError):
        run_logic.simulate("failures", "silent_tb", [str(bench)], tmp_path)
