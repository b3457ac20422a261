import numpy as np
import pytest

from tools import read_path

PERIOD = 20.0
VDD = 1.62
STEP = 0.01


def build(cq_delay, stage_delay=None):
    """Waveforms of the read path deck: every stage of a read crosses stage_delay after its
    edge (1 ns unless given), and CQ settles on the read's data cq_delay(k) after edge k."""
    operations = read_path.OPERATIONS
    time = np.arange(0, (len(operations) + 2) * PERIOD, STEP)
    edges = [PERIOD * (k + 1) for k in range(len(operations))]
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    clock[(time < PERIOD) | (time > edges[-1] + PERIOD / 2)] = 0.0
    waves = {"vdd": np.full_like(time, VDD), "clk": clock}
    for label, node, _ in read_path.STAGES:
        if node is not None:
            waves[read_path.column_name(node)] = np.zeros_like(time)
    for row in range(16):
        waves[f"wl{row}"] = np.zeros_like(time)
    for bit in range(8):
        waves[f"cq{bit}"] = np.zeros_like(time)
    for name in ("dl0", "dlb0", "s", "sb"):
        waves[name] = np.full_like(time, VDD)
    for k, ((op, word, data), edge) in enumerate(zip(operations, edges)):
        window = (time >= edge + (stage_delay or 1.0)) & (time < edge + PERIOD / 2)
        for name in waves:
            if name not in ("vdd", "clk") and not name.startswith("cq"):
                waves[name][window] = VDD
        if op != "r":
            continue
        # the low data line and sense node fall 0.1 V a nanosecond from the edge
        low = (time >= edge) & (time < edge + PERIOD / 2)
        for name in ("dlb0", "sb") if data & 1 else ("dl0", "s"):
            waves[name][low] = VDD - 0.1 * (time[low] - edge)
        for bit in range(8):
            later = time >= edge + cq_delay(k)
            waves[f"cq{bit}"][later] = VDD * ((data >> bit) & 1)
    return time, waves


def test_known_access_is_the_slowest_read_in_both_orders():
    reads = [k for k, (op, _, _) in enumerate(read_path.OPERATIONS) if op == "r"]
    for slow in (reads[1], reads[-1]):
        time, waves = build(lambda k: 4.2 if k == slow else 3.1)
        lines, figures = read_path.evaluate(time, waves)
        assert figures["pin_access_ns"] == pytest.approx(4.2, abs=2 * STEP)
        assert figures["bit_errors"] == 0
        assert len(lines) == len(reads)


def test_sense_split_is_read_when_sae_crosses():
    time, waves = build(lambda k: 3.0, stage_delay=1.5)
    _, figures = read_path.evaluate(time, waves)
    assert figures["sense_split_mv"] == pytest.approx(150.0, abs=2.0)


def test_stage_times_are_counted_from_the_pin_edge():
    time, waves = build(lambda k: 3.0, stage_delay=1.5)
    lines, _ = read_path.evaluate(time, waves)
    assert "CCLK 1.500" in lines[1]


def test_wrong_data_is_counted():
    time, waves = build(lambda k: 3.0)
    waves["cq3"] = VDD - waves["cq3"]
    assert read_path.evaluate(time, waves)[1]["bit_errors"] > 0


def test_a_timed_read_that_leaves_cq_fails():
    time, waves = build(lambda k: 3.0)
    waves["cq5"][:] = 0.0
    with pytest.raises(read_path.WaveformError):
        read_path.evaluate(time, waves)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read_path.main(["read_path.py", "report"]) == 1
    assert "pin_access_ns" not in capsys.readouterr().out
