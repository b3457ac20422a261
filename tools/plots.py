#!/usr/bin/env python3
"""Datasheet plots from a sign-off run: the power-up sequence and the read butterfly.

Usage: plots.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is a signoff output folder
such as build/signoff/eismark. Each plot names the run folder and the corner it shows.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def columns(path: Path, count: int):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def powerup(run: Path, out: Path):
    folder = run / "spec" / "ramps" / "tt_sample_1"
    time, (vdd, vdda, hg, porb, rdy) = columns(folder / "powerup.txt", 5)
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for wave, name in ((vdd, "VDD"), (porb, "PORB"), (hg, "HG"), (vdda, "VDDA"), (rdy, "RDY")):
        axis.plot(time * 1e6, wave, label=name, linewidth=1.2)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"Power-up, 100 ns board ramp, schematic, tt sample 1 ({run.name})", fontsize=9)
    axis.legend(loc="center right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "powerup.png")


def butterfly(run: Path, out: Path):
    folder = run / "spec" / "snm" / "tt"
    _, (x1, y1, x2, y2) = columns(folder / "butterfly.txt", 4)
    figure, axis = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    axis.plot(x1, y1, label="half XL")
    axis.plot(y2, x2, label="half XR, mirrored")
    axis.set_xlabel("V(QB) (V)")
    axis.set_ylabel("V(Q) (V)")
    axis.set_title(f"Read butterfly, schematic, tt ({run.name})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "butterfly.png")


def main(argv) -> int:
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    powerup(run, out)
    butterfly(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
