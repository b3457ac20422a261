import numpy as np
import pytest

from benches.post import readwrite

PERIOD = 20.0
VDD = 1.8


SAE_NS = 1.0
GATE_NS = 0.2


def square(time, delay):
    clock = np.where(((time - PERIOD - delay) % PERIOD) < PERIOD / 2, VDD, 0.0)
    clock[time < PERIOD + delay] = 0.0
    return clock


def build(operations, access_ns, wrong=(), glitch=None, overlap=None, step=0.05, splits=None, no_sae=(),
          gate_ns=GATE_NS):
    """Waveforms of an ideal core whose CQ settles access_ns after each rising edge of its CCLK.

    CCLK follows the macro's CLK pin by gate_ns. On a read, one bitline of the read column
    falls at a steady rate from the CCLK edge, so that the split is splits[k] mV (200 mV
    unless given) when SAE rises SAE_NS later.
    """
    count = len(operations)
    time = np.arange(0, (count + 1) * PERIOD, step)
    edges = [PERIOD * (k + 1) + gate_ns for k in range(count)]
    waves = {"vdd": np.full_like(time, VDD), "clk": square(time, 0.0), "cclk": square(time, gate_ns)}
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
    waves["vdda"] = np.full_like(time, VDD)
    waves["rdy"] = np.full_like(time, VDD)
    waves["sae"] = np.zeros_like(time)
    for name in ("bl0", "blb0", "bl1", "blb1"):
        waves[name] = np.full_like(time, VDD)
    for k, (op, word, data) in enumerate(operations):
        if op != "r":
            continue
        split = (splits or {}).get(k, 200.0) / 1000.0
        column = word & 1
        low = f"blb{column}" if data & 1 else f"bl{column}"
        falling = (time >= edges[k]) & (time < edges[k] + PERIOD / 2)
        waves[low][falling] = VDD - split * (time[falling] - edges[k]) / SAE_NS
        if k not in no_sae:
            waves["sae"][(time >= edges[k] + SAE_NS) & (time < edges[k] + PERIOD / 2)] = VDD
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


def test_pin_access_counts_the_clock_gate():
    for gate_ns in (0.2, 0.9):
        time, waves = build(OPERATIONS, 3.2, gate_ns=gate_ns)
        figures = readwrite.evaluate(time, waves, OPERATIONS, PERIOD)
        assert figures["access_ns"] == pytest.approx(3.2, abs=0.06)
        assert figures["pin_access_ns"] == pytest.approx(3.2 + gate_ns, abs=0.06)


def test_missing_core_clock_edge_fails():
    time, waves = build(OPERATIONS, 2.0)
    waves["cclk"][time > PERIOD * 3] = 0.0
    with pytest.raises(readwrite.WaveformError):
        readwrite.evaluate(time, waves, OPERATIONS, PERIOD)


def test_core_clock_ahead_of_the_pin_fails():
    time, waves = build(OPERATIONS, 2.0)
    waves["clk"], waves["cclk"] = waves["cclk"], waves["clk"]
    with pytest.raises(readwrite.WaveformError):
        readwrite.evaluate(time, waves, OPERATIONS, PERIOD)


def test_access_is_the_worst_cycle_in_both_orders():
    for slow_first in (True, False):
        time, waves = build(OPERATIONS, 1.5)
        slow = 3 if slow_first else 5
        edge = PERIOD * (slow + 1) + GATE_NS
        value = (OPERATIONS[slow][2] >> 2) & 1
        signal = waves["cq2"]
        signal[(time >= edge) & (time < edge + 4.0)] = (1 - value) * VDD
        figures = readwrite.evaluate(time, waves, OPERATIONS, PERIOD)
        assert figures["access_ns"] == pytest.approx(4.0, abs=0.06)
        assert figures["pin_access_ns"] == pytest.approx(4.0 + GATE_NS, abs=0.06)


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


def test_split_at_sae_is_the_smallest_in_both_orders():
    for small in (2, 5):
        time, waves = build(OPERATIONS, 2.0, splits={small: 120.0, 7 - small: 260.0})
        figures = readwrite.evaluate(time, waves, OPERATIONS, PERIOD)
        assert figures["sae_split_mv"] == pytest.approx(120.0, rel=0.05)


def test_split_is_read_on_the_read_column():
    # word 1 reads column 1; a split on column 0 alone must not count
    time, waves = build(OPERATIONS, 2.0, splits={3: 90.0})
    assert readwrite.evaluate(time, waves, OPERATIONS, PERIOD)["sae_split_mv"] == pytest.approx(90.0, rel=0.05)


def test_read_without_sae_gives_no_split():
    time, waves = build(OPERATIONS, 2.0, no_sae={4})
    assert readwrite.evaluate(time, waves, OPERATIONS, PERIOD)["sae_split_mv"] == 0.0


def test_powered_state_held():
    time, waves = build(OPERATIONS, 2.0)
    figures = readwrite.evaluate(time, waves, OPERATIONS, PERIOD)
    assert figures["state_held"] == 1
    assert figures["state_gap_mv"] == pytest.approx(0.0)


def test_powered_state_lost_fails_the_check():
    time, waves = build(OPERATIONS, 2.0)
    waves["vdda"] = waves["vdda"] - 0.015
    assert readwrite.evaluate(time, waves, OPERATIONS, PERIOD)["state_held"] == 0
    time, waves = build(OPERATIONS, 2.0)
    waves["rdy"][(time > 60.0) & (time < 61.0)] = 0.2
    figures = readwrite.evaluate(time, waves, OPERATIONS, PERIOD)
    assert figures["state_held"] == 0
    assert figures["state_rdy_low_v"] == pytest.approx(0.2)


def test_checkerboard_read_order_changes_every_read():
    from benches.gen import decks
    operations = decks.checkerboard_operations()
    reads = [(word, data) for op, word, data in operations if op == "r"]
    assert len(reads) == 64
    assert [word for word, _ in reads[:8]] == [0, 1, 3, 2, 4, 5, 7, 6]
    assert [word for word, _ in reads[32:40]] == [1, 0, 2, 3, 5, 4, 6, 7]
    assert sorted(word for word, _ in reads[:32]) == list(range(32))
    assert sorted(word for word, _ in reads[32:]) == list(range(32))
    for (_, before), (_, after) in zip(reads, reads[1:]):
        assert before != after
    # every read finds what the last write to its word left
    memory = {}
    for op, word, data in operations:
        if op == "w":
            memory[word] = data
        else:
            assert memory[word] == data
    # both columns are read, and each with both values
    assert {(word & 1, data) for word, data in reads} == {(0, 0x00), (0, 0xFF), (1, 0x00), (1, 0xFF)}
