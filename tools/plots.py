#!/usr/bin/env python3
"""Datasheet plots from a sign-off run and from the ramp sweep.

Usage: plots.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is a signoff output folder such as
build/signoff/eismark, or plots.py --sweep SWEEP_FOLDER OUT_FOLDER with the folder that
make sweep fills (build/sweep). Each plot names its run folder and the corner it shows.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "post"), str(ROOT / "tools")]

import cellnoise  # noqa: E402
import states  # noqa: E402
from benches import aging as aging_bench  # noqa: E402
from model import cell as model_cell  # noqa: E402
import sweep_report  # noqa: E402


def columns(path: Path, count: int):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def finish(figure, axis, title, path, **legend):
    axis.set_title(title, fontsize=9)
    axis.legend(**({"fontsize": 8} | legend))
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def powerup(run: Path, out: Path):
    folder = run / "spec" / "ramps" / "tt_sample_1"
    time, (vdd, vdda, hg, porb, rdy) = columns(folder / "powerup.txt", 5)
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for wave, name in ((vdd, "VDD"), (porb, "PORB"), (hg, "HG"), (vdda, "VDDA"), (rdy, "RDY")):
        axis.plot(time * 1e6, wave, label=name, linewidth=1.2)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    finish(figure, axis, f"Power-up, 100 ns board ramp, schematic, tt sample 1 ({run.name})", out / "powerup.png",
           loc="center right")


def butterfly(run: Path, out: Path):
    folder = run / "spec" / "snm" / "tt"
    _, (x1, y1, x2, y2) = columns(folder / "butterfly.txt", 4)
    figure, axis = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    axis.plot(x1, y1, label="half XL")
    axis.plot(y2, x2, label="half XR, mirrored")
    axis.set_xlabel("V(QB) (V)")
    axis.set_ylabel("V(Q) (V)")
    finish(figure, axis, f"Read butterfly, schematic, tt ({run.name})", out / "butterfly.png")


def aging(run: Path, out: Path):
    """The model's P(1) against each cell's offset, with the transistors' outcomes over it."""
    folder = run / "spec" / "aging" / "tt_sample_1"
    figures = model_cell.CellFigures.from_figures(cellnoise.evaluate(folder))
    fresh = states.read_cell_values(folder / "thresholds_fresh.txt", 6)
    fresh_bits = aging_bench.resolved_bits(folder / "aging_fresh.txt")
    aged_bits = aging_bench.resolved_bits(folder / "aging_aged.txt")
    keys = sorted(fresh)
    delvto = np.array([fresh[key] for key in keys])
    stored = np.array([fresh_bits[key] for key in keys])
    before = 1000.0 * model_cell.offset(delvto, figures)
    after = 1000.0 * model_cell.offset(model_cell.aged(delvto, stored), figures)
    sweep = np.linspace(min(before.min(), after.min()), max(before.max(), after.max()), 401)
    jitter = np.random.default_rng(1).uniform(-0.03, 0.03, len(keys))

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.plot(sweep, model_cell.normal_cdf(sweep / (1000.0 * figures.sigma_n)), color="black", linewidth=1.2,
              label=f"model P(1), sigma_n {1000.0 * figures.sigma_n:.1f} mV")
    axis.plot(before, stored + jitter, "o", markersize=3, alpha=0.6, label="transistors, fresh")
    axis.plot(after, np.array([aged_bits[key] for key in keys]) + jitter, "x", markersize=3, alpha=0.6,
              label="transistors, aged 20 mV")
    axis.set_xlabel("cell offset from the model, toward a stored 1 (mV)")
    axis.set_ylabel("P(1), or the value stored")
    finish(figure, axis, f"Power-up against offset, schematic, tt sample 1 ({run.name})", out / "aging.png",
           loc="center right")


def ramp_powerups(sweep: Path, out: Path):
    """VDDA and HG on the fastest and the slowest board ramp, tt sample 1."""
    folder = sweep_report.run_folder(sweep, "tt")
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for tag, style in (("100n", "-"), ("10u", "--")):
        time, (vdd, vdda, hg, _, rdy) = columns(folder / f"powerup_{tag}.txt", 5)
        name = sweep_report.RAMP_NAMES[tag]
        axis.plot(time * 1e6, vdd, style, color="tab:gray", linewidth=1.0, label=f"VDD, {name}")
        axis.plot(time * 1e6, hg, style, color="tab:orange", linewidth=1.2, label=f"HG, {name}")
        axis.plot(time * 1e6, vdda, style, color="tab:blue", linewidth=1.2, label=f"VDDA, {name}")
        axis.plot(time * 1e6, rdy, style, color="tab:green", linewidth=1.0, label=f"RDY, {name}")
    axis.set_xlim(0, 22)
    axis.set_xlabel("time from the start of the board ramp (us)")
    axis.set_ylabel("V")
    finish(figure, axis, f"Power-up on the fastest and slowest board ramps, schematic, tt sample 1 ({sweep.name})",
           out / "ramps.png", fontsize=7, ncol=2, loc="center right")


def ramp_flips(sweep: Path, out: Path):
    """Cells unlike the 100 ns power-up against the board ramp, sample 1 at each corner."""
    figure, axis = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    # tt and ff_hot can lie on top of each other, so tt is drawn with open circles
    for corner, marker, size in zip(sweep_report.CORNERS, "osd", (9, 5, 5)):
        results = sweep_report.corner_results(sweep_report.run_folder(sweep, corner))
        tags = list(results)
        axis.plot([sweep_report.RAMP_US[tag] for tag in tags],
                  [100.0 * results[tag]["flips"] / 256 for tag in tags], marker=marker, markersize=size,
                  fillstyle="none" if corner == "tt" else "full", label=corner)
    axis.set_xscale("log")
    axis.set_xlabel("board ramp (us)")
    axis.set_ylabel("cells unlike the 100 ns power-up (%)")
    finish(figure, axis, f"Ramp sweep, schematic, sample 1 ({sweep.name})", out / "ramp_flips.png")


def main(argv) -> int:
    if len(argv) == 4 and argv[1] == "--sweep":
        sweep, out = Path(argv[2]), Path(argv[3])
        out.mkdir(parents=True, exist_ok=True)
        ramp_powerups(sweep, out)
        ramp_flips(sweep, out)
        return 0
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for plot in (powerup, butterfly, aging):
        if (run / "spec" / {powerup: "ramps", butterfly: "snm", aging: "aging"}[plot]).is_dir():
            plot(run, out)
        else:
            print(f"plots: {run} has no run folder for {plot.__name__}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
