import numpy as np
import pytest

from benches.post import readwrite

PERIOD = 20.0
VDD = 1.8


def build(operations, access_ns, wrong=(), glitch=None, overlap=None, step=0.05):
    """Waveforms of an ideal core whose CQ settles access_ns after each rising edge."""
    count = len(operations)
    time = np.arange(0, (count + 1) * PERIOD, step)
    edges = [PERIOD * (k + 1) for k in range(count)]
    clock = np.where(((time - PERIOD) % PERIOD) < PERIOD / 2, VDD, 0.0)
    clock[time < PERIOD] = 0.0
    waves = {"vdd": np.full_like(time, VDD), "clk": clock}
    for bit in range(8):
        level = np.zeros_like(time)
        for k, (op, word, data) in enumerate(operations):
            if op != "r":
                continue
            value = (data >> bit) & 1
            if (k, bit) in wrong:
                value ^= 1
            level[time >= edges[k] + access_ns] = value * VDD
        waves[f"cq{bit}"] = level
    for r in range(16):
        waves[f"wl{r}"] = np.zeros_like(time)
    if glitch is not None:
        row, at = glitch
        waves[f"wl{row}"][(time > at) & (time < at + 0.3)] = 0.4
    waves["wsel0"] = np.zeros_like(time)
    waves["wsel1"] = np.zeros_like(time)
    for k, (op, word, _) in enumerate(operations):
        if op == "w":
            waves[f"wsel{word & 1}"][(time >= edges[k] + 0.5) & (time < edges[k] + PERIOD / 2)] = VDD
    if overlap is not None:
        column, at, level = overlap
        waves[f"wsel{column}"][(time > at) & (time < at + 0.2)] = level
    return time, waves


OPERATIONS = [("w", 0, 0x00), ("w", 1, 0xFF), ("r", 0, 0x00), ("r", 1, 0xFF), ("r", 0, 0x00), ("r", 1, 0xFF)]


def test_known_access_time():
    time, waves = build(OPERATIONS, 3.2)
    figures = readwrite.evaluate(time, waves, OPERATIONS, PERIOD)
    assert figures["access_ns"] == pytest.approx(3.2, abs=0.06)
    assert figures["bit_errors"] == 0


def test_access_is_the_worst_cycle_in_both_orders():
    for slow_first in (True, False):
        time, waves = build(OPERATIONS, 1.5)
        slow = 3 if slow_first else 5
        edge = PERIOD * (slow + 1)
        value = (OPERATIONS[slow][2] >> 2) & 1
        signal = waves["cq2"]
        signal[(time >= edge) & (time < edge + 4.0)] = (1 - value) * VDD
        figures = readwrite.evaluate(time, waves, OPERATIONS, PERIOD)
        assert figures["access_ns"] == pytest.approx(4.0, abs=0.06)


def test_wrong_bits_are_counted():
    time, waves = build(OPERATIONS, 2.0, wrong={(3, 0), (4, 7)})
    assert readwrite.evaluate(time, waves, OPERATIONS, PERIOD)["bit_errors"] == 2


def test_unselected_wordline_level():
    time, waves = build(OPERATIONS, 2.0, glitch=(5, PERIOD * 3 + 1.0))
    assert readwrite.evaluate(time, waves, OPERATIONS, PERIOD)["wl_unselected_v"] == pytest.approx(0.4)


def test_no_overlap_in_clean_writes():
    time, waves = build(OPERATIONS, 2.0)
    assert readwrite.evaluate(time, waves, OPERATIONS, PERIOD)["wsel_overlap_v"] == pytest.approx(0.0)


def test_write_select_overlap_in_both_orders():
    # a glitch on the other column's select while one write select is high
    for column, word in ((1, 0), (0, 1)):
        at = PERIOD * (word + 1) + 1.0
        time, waves = build(OPERATIONS, 2.0, overlap=(column, at, 0.7))
        assert readwrite.evaluate(time, waves, OPERATIONS, PERIOD)["wsel_overlap_v"] == pytest.approx(0.7)


def test_overlap_takes_the_lower_select():
    time, waves = build(OPERATIONS, 2.0, overlap=(1, PERIOD + 1.0, 0.5))
    waves["wsel0"][:] = np.minimum(waves["wsel0"], 0.3)
    assert readwrite.evaluate(time, waves, OPERATIONS, PERIOD)["wsel_overlap_v"] == pytest.approx(0.3)


def test_no_changing_read_fails():
    operations = [("r", 0, 0x00), ("r", 2, 0x00)]
    time, waves = build(operations, 2.0)
    with pytest.raises(readwrite.WaveformError):
        readwrite.evaluate(time, waves, operations, PERIOD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "readwrite.txt").write_text("1 2 3\nfour five six\n")
    with pytest.raises(readwrite.WaveformError):
        readwrite.read_waveforms(tmp_path / "readwrite.txt")


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readwrite.main() == 1
    assert "access_ns" not in capsys.readouterr().out
