"""Predicted ones fraction and NBTI flip fraction of an array.

    python3 -m model --thresholds cells.csv --figures cellnoise.txt [--shift 0.020]
        [--evaluations 10] [--target 1e-3]

The file formats are given in model/files.py. The response length for the target EER
is printed for the whole array. With hot figures (suffix _hot) in the figures file,
the aging-sensitive cells are counted too, and given one expected cell or more, their
own rates and response length follow. Figures go to stdout as `name = number`.
"""

import argparse
import sys

from . import cell, detector, files


def detector_lines(prefix, intra, inter, target):
    if not 0 < intra < inter < 1:
        return []
    point = detector.required_length(intra, inter, target)
    return [(f"{prefix}response_bits", point.length), (f"{prefix}threshold_bits", point.threshold),
            (f"{prefix}eer", point.eer)]


def run(arguments):
    names, delvto = files.read_thresholds(arguments.thresholds)
    figures = files.read_figures(arguments.figures)
    room = cell.CellFigures.from_figures(figures)
    prediction = cell.predict(delvto, room, arguments.shift)
    lines = [
        ("cells", prediction.cells),
        ("ones_pct", 100.0 * prediction.ones_fraction),
        ("flip_pct", 100.0 * prediction.flip_fraction),
        ("p_intra", prediction.p_intra),
        ("p_inter", prediction.p_inter),
    ]
    lines += detector_lines("", prediction.p_intra, prediction.p_inter, arguments.target)

    # the selection needs at least one expected cell before its rates mean anything
    if any(name.endswith("_hot") for name in figures):
        hot = cell.CellFigures.from_figures(figures, suffix="_hot")
        room_p = cell.p_one(delvto, room)
        hot_p = cell.p_one(delvto, hot)
        count = float(cell.sensitive_probability(room_p, hot_p, arguments.evaluations).sum())
        lines.append(("sensitive_cells", count))
        if count >= 1:
            _, intra, inter = cell.sensitive_detector_rates(delvto, room, hot, arguments.evaluations, arguments.shift)
            lines += [("sensitive_p_intra", intra), ("sensitive_p_inter", inter)]
            lines += detector_lines("sensitive_", intra, inter, arguments.target)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[0])
    parser.add_argument("--thresholds", required=True, help="per-cell delvto CSV")
    parser.add_argument("--figures", required=True, help="cell noise bench figures")
    parser.add_argument("--shift", type=float, default=cell.AGING_SHIFT, help="NBTI |Vt| shift in volts")
    parser.add_argument("--evaluations", type=int, default=10, help="power-ups per temperature in the selection")
    parser.add_argument("--target", type=float, default=1e-3, help="EER the response length must beat")
    arguments = parser.parse_args(argv)
    try:
        lines = run(arguments)
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
