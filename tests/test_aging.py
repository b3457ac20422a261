import re
from pathlib import Path

import pytest

from benches import aging
from benches.post import netcells, states

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = (ROOT / "cells" / "bitcell.spice").read_text() + (ROOT / "cells" / "array.spice").read_text()
KEYS = [(row, column) for row in range(16) for column in range(16)]


def flat(netlist):
    """The array as one flat subcircuit with extraction-style names, from the schematic."""
    devices = netcells.flatten(netlist)
    ports = netcells.subcircuits(netlist)["array"][0]
    lines = [".subckt array " + " ".join(ports)]
    for number, device in enumerate(reversed(devices)):
        nets = [net.replace(".", "_") for net in (device.drain, device.gate, device.source)]
        bulk = "VDDA" if "pfet" in device.model else "VSS"
        # source and drain written the other way round, as an extraction may
        lines.append(f"X{number} {nets[2]} {nets[1]} {nets[0]} {bulk} {device.model} w=0.42 l=0.15")
    return "\n".join(lines + [".ends array", ""])


def test_cells_found_in_the_schematic():
    found = netcells.find_cells(SCHEMATIC)
    assert len(found) == 256
    cell = found[(3, 5)]
    assert (cell.q, cell.qb) == ("xc3_5.q", "xc3_5.qb")
    assert cell.devices["pl"].spice == "xc3_5.xl.xp.msky130_fd_pr__pfet_01v8_hvt"
    assert cell.devices["pr"].spice == "xc3_5.xr.xp.msky130_fd_pr__pfet_01v8_hvt"
    assert cell.devices["ar"].spice == "xc3_5.xr.xa.msky130_fd_pr__nfet_01v8"


def test_cells_found_in_a_flat_netlist():
    found = netcells.find_cells(flat(SCHEMATIC))
    assert len(found) == 256
    cell = found[(3, 5)]
    assert (cell.q, cell.qb) == ("xc3_5_q", "xc3_5_qb")
    assert cell.devices["pl"].drain in ("xc3_5_q", "vdda") and cell.devices["pl"].gate == "xc3_5_qb"
    assert cell.devices["nr"].gate == "xc3_5_q"


def test_a_cell_without_its_pull_up_fails():
    text = flat(SCHEMATIC)
    lines = [line for line in text.splitlines()
             if not re.match(r"X\d+ vdda xc7_2_qb xc7_2_q VDDA sky130_fd_pr__pfet", line)]
    assert len(lines) == len(text.splitlines()) - 1
    with pytest.raises(netcells.NetlistError, match="cell 7 2"):
        netcells.find_cells("\n".join(lines))


def test_a_netlist_without_the_array_fails():
    with pytest.raises(netcells.NetlistError, match="no subcircuit array"):
        netcells.find_cells((ROOT / "cells" / "bitcell.spice").read_text())


def test_the_shift_follows_the_reset_and_lowers_delvto():
    found = netcells.find_cells(SCHEMATIC)
    deck = aging.power_up_deck(found, "header.spice", "cells.spice")
    control = deck.split(".control", 1)[1]
    assert control.index("\nreset\n") < control.index("alter ")
    alters = re.findall(r"(?m)^alter (\S+) = (\S+) - ([\d.]+)$", control)
    assert len(alters) == 512
    assert all(target == source and float(shift) == pytest.approx(0.020) for target, source, shift in alters)
    first = control.index("if q_fresh_0_0 > qb_fresh_0_0")
    assert "xc0_0.xl.xp" in control[first:].split("else", 1)[0]


def test_the_noise_deck_takes_the_netlist_names():
    found = netcells.find_cells(flat(SCHEMATIC))
    deck = aging.cellnoise_deck(found, "header.spice", "cells.spice")
    assert ".param MC_MM_SWITCH=0" in deck
    assert deck.index(".param MC_MM_SWITCH=0") > deck.index('.include "header.spice"')
    assert "xarr.xc0_0.xl" not in deck and "xarr.xc0_0.q" not in deck
    assert "v(xarr.xc0_0_q)" in deck
    assert re.search(r"@m\.xarr\.x\d+\.msky130_fd_pr__nfet_01v8\[delvto\]", deck)


def write_cells(path, values):
    path.write_text("".join(f"cell {row} {column} " + " ".join(map(str, values[(row, column)])) + "\n"
                            for row, column in KEYS))


def test_known_shift_and_count(tmp_path):
    fresh = {key: [0.001 * (key[1] - 8), -0.002, 0.0, 0.0, 0.0, 0.0] for key in KEYS}
    bits = {key: key[0] % 2 for key in KEYS}
    aged = {key: [fresh[key][0] - 0.020 * bits[key], fresh[key][1] - 0.020 * (1 - bits[key])] for key in KEYS}
    write_cells(tmp_path / "fresh.txt", fresh)
    write_cells(tmp_path / "aged.txt", aged)
    shift, count, wrong = aging.applied_shift(states.read_cell_values(tmp_path / "fresh.txt", 6), bits,
                                              states.read_cell_values(tmp_path / "aged.txt", 2))
    assert shift == pytest.approx(20.0)
    assert (count, wrong) == (256, 0)


def test_a_shift_on_the_wrong_side_or_sign_is_counted():
    fresh = {key: [0.0] * 6 for key in KEYS}
    bits = {key: 1 for key in KEYS}
    aged = {key: [-0.020, 0.0] for key in KEYS}
    aged[(0, 0)] = [0.0, -0.020]
    aged[(0, 1)] = [0.020, 0.0]
    shift, count, wrong = aging.applied_shift(fresh, bits, aged)
    assert (count, wrong) == (256, 2)


def test_no_shift_at_all_fails():
    fresh = {key: [0.0] * 6 for key in KEYS}
    with pytest.raises(aging.AgingError, match="no pull-up"):
        aging.applied_shift(fresh, {key: 1 for key in KEYS}, {key: [0.0, 0.0] for key in KEYS})


def test_a_garbled_threshold_line_fails(tmp_path):
    values = {key: [0.0, 0.0] for key in KEYS}
    write_cells(tmp_path / "aged.txt", values)
    text = (tmp_path / "aged.txt").read_text().replace("cell 4 4 0.0 0.0", "cell 4 4 0.0 $&dr")
    (tmp_path / "aged.txt").write_text(text)
    with pytest.raises(states.StatesError, match="not a number"):
        states.read_cell_values(tmp_path / "aged.txt", 2)


def test_a_missing_cell_fails(tmp_path):
    values = {key: [0.0, 0.0] for key in KEYS}
    write_cells(tmp_path / "aged.txt", values)
    lines = (tmp_path / "aged.txt").read_text().splitlines()[:-1]
    (tmp_path / "aged.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(states.StatesError, match="255 cells"):
        states.read_cell_values(tmp_path / "aged.txt", 2)
