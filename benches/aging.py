#!/usr/bin/env python3
"""Eismark aging bench: a fresh and an aged power-up of one die, and the model beside them.

Run by signoff from the project root, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "gen"), str(ROOT / "benches" / "post")]

import cellnoise  # noqa: E402
import common as c  # noqa: E402
import decks  # noqa: E402
import netcells  # noqa: E402
import states  # noqa: E402
from model import cell as model_cell  # noqa: E402
from model import detector  # noqa: E402

SHIFT = model_cell.AGING_SHIFT
CORE = "xcore.xarr."
CHANGED_V = 1e-6   # a read-back delvto that moved by more than this was shifted
TARGET_EER = 1e-3
EVALUATIONS = 10   # power-ups at each temperature in the selection of aging-sensitive cells
RUN_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                       r"no such command|^undefined parameter|unable to open input file", re.I | re.M)


class AgingError(RuntimeError):
    pass


# decks

def power_up_deck(found, header, netlist):
    """Fresh power-up, reset, NBTI on each conducting pull-up, aged power-up."""
    def node(row, column, which):
        cell = found[(row, column)]
        return CORE + (cell.q if which == "q" else cell.qb)

    def device(row, column, role):
        return f"@m.{CORE}{found[(row, column)].devices[role].spice}[delvto]"

    keys = [(row, column) for row in range(c.ROWS) for column in range(c.COLUMNS)]
    saves = [f"v({node(row, column, which)})" for row, column in keys for which in ("q", "qb")]
    saves += ["v(vdd)", "v(xcore.vdda)", "v(porb)", "v(rdy)"]
    lines = [
        "Eismark aging: fresh and aged power-ups of one mismatch sample",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *[line.replace("$ROOT", str(ROOT)) for line in decks.quiet_core("100n", "* one mismatch sample, fresh then aged")],
        "",
        *[".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)],
        "",
        ".control",
        f"tran 2n {decks.STATES_NS}n 0 10n",
        *c.states_block("fresh", decks.STATES_NS, "aging_fresh.txt", node=node),
    ]

    # every device of every cell, as the fresh run drew it
    for row, column in keys:
        for number, role in enumerate(netcells.ROLES):
            lines.append(f"let d{number} = {device(row, column, role)}")
        values = " ".join(f"$&d{number}" for number in range(len(netcells.ROLES)))
        lines.append(f'echo "cell {row} {column} {values}" >> thresholds_fresh.txt')

    # An alter before the reset would be undone by it, so the shift comes after. A larger
    # pMOS |Vt| is a more negative delvto.
    lines += ["", "reset"]
    for row, column in keys:
        left, right = device(row, column, "pl"), device(row, column, "pr")
        lines += [
            f"if q_fresh_{row}_{column} > qb_fresh_{row}_{column}",
            f"alter {left} = {left} - {SHIFT}",
            "else",
            f"alter {right} = {right} - {SHIFT}",
            "end",
        ]
    lines += [f"tran 2n {decks.STATES_NS}n 0 10n",
              *c.states_block("aged", decks.STATES_NS, "aging_aged.txt", node=node)]
    for row, column in keys:
        lines += [f"let dl = {device(row, column, 'pl')}", f"let dr = {device(row, column, 'pr')}",
                  f'echo "cell {row} {column} $&dl $&dr" >> thresholds_aged.txt']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cellnoise_deck(found, header, netlist):
    """The cell noise bench on nominal devices, its array names taken from the netlist."""
    roles = {("xl", "xp"): "pl", ("xr", "xp"): "pr", ("xl", "xn"): "nl", ("xr", "xn"): "nr",
             ("xl", "xa"): "al", ("xr", "xa"): "ar"}

    def device(match):
        cell = found[(int(match[1]), int(match[2]))]
        return "xarr." + cell.devices[roles[(match[3], match[4])]].spice

    def node(match):
        cell = found[(int(match[1]), int(match[2]))]
        return "xarr." + (cell.qb if match[3] == "qb" else cell.q)

    body = (ROOT / "benches" / "cellnoise.sp").read_text().split("\n", 1)[1]
    body = re.sub(r"xarr\.xc(\d+)_(\d+)\.(xl|xr)\.(xp|xn|xa)\.msky130_fd_pr__\w+", device, body)
    body = re.sub(r"xarr\.xc(\d+)_(\d+)\.(qb|q)\b", node, body)
    body = re.sub(r"@m\.xnl\.xp\.msky130_fd_pr__\w+", f"@m.xnl.xp.m{found[(0, 0)].devices['pl'].model}", body)
    # The kit's mismatch section differs from the plain one by this switch alone, and the
    # last .param wins.
    return "\n".join([
        "Eismark cell noise and sensitivities for the aging bench, nominal devices",
        f'.include "{header}"',
        ".param MC_MM_SWITCH=0",
        f'.include "{netlist}"',
        body,
    ])


def simulate(deck, folder, name):
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0 or (error := RUN_ERROR.search(text + done.stdout + done.stderr)):
        where = error[0].strip() if done.returncode == 0 else f"exit {done.returncode}"
        raise AgingError(f"ngspice on {name}.sp failed ({where}); see {log}")


# readers

def resolved_bits(path):
    _, cells = states.read_states(path)
    bits, unresolved = states.values(cells)
    if unresolved:
        raise AgingError(f"{path}: {unresolved} cells unresolved at the sample time")
    return bits


# figures

def applied_shift(fresh, fresh_bits, aged):
    """Mean shift in mV over the pull-ups that moved, their count, and any moved the wrong way or on the wrong side."""
    left, right = netcells.ROLES.index("pl"), netcells.ROLES.index("pr")
    moved, wrong = [], 0
    for key, (after_left, after_right) in aged.items():
        conducting = left if fresh_bits[key] else right
        for index, after in ((left, after_left), (right, after_right)):
            change = fresh[key][index] - after
            if abs(change) > CHANGED_V:
                moved.append(1000.0 * change)
                wrong += index != conducting or change < 0
    if not moved:
        raise AgingError("no pull-up was shifted")
    return sum(moved) / len(moved), len(moved), wrong


def model_figures(thresholds, noise):
    """Prediction of the model from the run's own thresholds and the cell noise figures."""
    import numpy as np

    keys = sorted(thresholds)
    delvto = np.array([thresholds[key] for key in keys])
    room = model_cell.CellFigures.from_figures(noise)
    hot = model_cell.CellFigures.from_figures(noise, suffix="_hot")
    prediction = model_cell.predict(delvto, room, SHIFT)
    likely = {key: int(p > 0.5) for key, p in zip(keys, model_cell.p_one(delvto, room))}
    figures = {
        "model_flip_pct": 100.0 * prediction.flip_fraction,
        "model_ones_pct": 100.0 * prediction.ones_fraction,
        "p_intra": prediction.p_intra,
        "p_inter": prediction.p_inter,
    }
    point = detector.required_length(prediction.p_intra, prediction.p_inter, TARGET_EER)
    figures |= {"response_bits": point.length, "threshold_bits": point.threshold}

    room_p, hot_p = model_cell.p_one(delvto, room), model_cell.p_one(delvto, hot)
    figures["sensitive_cells"] = float(model_cell.sensitive_probability(room_p, hot_p, EVALUATIONS).sum())
    if figures["sensitive_cells"] >= 1:
        _, intra, inter = model_cell.sensitive_detector_rates(delvto, room, hot, EVALUATIONS, SHIFT)
        point = detector.required_length(intra, inter, TARGET_EER)
        figures |= {"sensitive_p_intra": intra, "sensitive_p_inter": inter,
                    "sensitive_response_bits": point.length, "sensitive_threshold_bits": point.threshold}
    return figures, likely


def evaluate(folder, noise):
    fresh_bits = resolved_bits(folder / "aging_fresh.txt")
    aged_bits = resolved_bits(folder / "aging_aged.txt")
    fresh = states.read_cell_values(folder / "thresholds_fresh.txt", len(netcells.ROLES))
    aged = states.read_cell_values(folder / "thresholds_aged.txt", 2)
    shift, count, wrong = applied_shift(fresh, fresh_bits, aged)
    if wrong:
        raise AgingError(f"{wrong} pull-ups were shifted that do not conduct, or the wrong way")

    figures = {
        "flip_pct": 100.0 * states.flips(fresh_bits, aged_bits) / states.CELLS,
        "ones_pct": states.ones_pct(fresh_bits),
        "aged_ones_pct": states.ones_pct(aged_bits),
        "shift_mv": shift,
        "shifted_devices": count,
    }
    predicted, likely = model_figures(fresh, noise)
    figures["model_flip_pct"] = predicted.pop("model_flip_pct")
    figures["flip_error_pp"] = abs(figures["model_flip_pct"] - figures["flip_pct"])
    figures["likelier_pct"] = 100.0 * sum(likely[key] == bit for key, bit in fresh_bits.items()) / states.CELLS
    figures |= predicted
    figures |= {name: noise[name] for name in ("sigma_n_mv", "sigma_n_mv_hot")}
    return figures


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        found = netcells.find_cells(Path(netlist).read_text())
        simulate(cellnoise_deck(found, header, netlist), folder, "cellnoise")
        nodes = {cellnoise.cell_name(row * c.COLUMNS + column): f"v(xarr.{cell.q})" for (row, column), cell in found.items()}
        noise = cellnoise.evaluate(folder, nodes)
        simulate(power_up_deck(found, header, netlist), folder, "powerup")
        figures = evaluate(folder, noise)
    except (OSError, ValueError, AgingError) as error:
        print(f"aging: {error}", file=sys.stderr)
        return 1
    print("# sigma_n is an estimate from .noise at the cell's metastable point")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
