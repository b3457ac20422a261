#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, sky130hd at 50 MHz."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "eismark_seq"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def parse_slack_tables(text):
    """Slacks of every path group, keyed by (corner, 'max' or 'min')."""
    tables = {}
    for corner, delay, body in re.findall(
            r"^== slack (\w+) (max|min)\n(.*?)^== end$", text, re.MULTILINE | re.DOTALL):
        if (corner, delay) in tables:
            raise FlowError(f"slack table {corner} {delay} printed twice")
        slacks = []
        for line in body.splitlines():
            line = line.strip()
            if not line or line.startswith("-") or line.split() == ["Group", "Slack"]:
                continue
            match = re.fullmatch(r"(.+?)\s+(-?\d+(?:\.\d+)?)", line)
            if not match:
                raise FlowError(f"unreadable slack line: {line}")
            slacks.append(float(match.group(2)))
        if not slacks:
            raise FlowError(f"slack table {corner} {delay} is empty")
        tables[(corner, delay)] = slacks
    for corner in CORNERS:
        for delay in ("max", "min"):
            if (corner, delay) not in tables:
                raise FlowError(f"no slack table for {corner} {delay}")
    return tables


def worst_slack(tables, delay):
    return min(min(tables[(corner, delay)]) for corner in CORNERS)


def read_count(text, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1 or not re.fullmatch(r"\d+", values[0]):
        raise FlowError(f"expected one count '{name} = N', found {values}")
    return int(values[0])


def count_route_drc(text):
    """Markers in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def count_klayout_drc(text):
    """Markers in a KLayout report database."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError("KLayout DRC report is not a complete report database")
    return text.count("<item>")


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def main():
    flow_home = Path(os.environ["FLOW_HOME"])
    liberty_dir = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    work = ROOT / "build" / "flow"
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # KLayout deck on one thread
    deck = flow_home / "platforms/sky130hd/drc/sky130hd.lydrc"
    deck_copy = work / "sky130hd.lydrc"
    deck_copy.write_text(re.sub(r"threads\(\d+\)", "threads(1)", deck.read_text()))

    env = dict(os.environ)
    env["EISMARK_ROOT"] = str(ROOT)
    libraries = {corner: str(liberty_dir / name) for corner, name in LIBERTY.items()}
    try:
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
             f"WORK_HOME={work}", f"EISMARK_ROOT={ROOT}", f"KLAYOUT_DRC_FILE={deck_copy}",
             "finish", "drc"], work / "flow.log", env)

        results = work / "results/sky130hd" / DESIGN / "base"
        reports = work / "reports/sky130hd" / DESIGN / "base"
        env["RESULTS_DIR"] = str(results)
        env["SLOW_LIB_FILES"] = libraries["slow"]
        env["FAST_LIB_FILES"] = libraries["fast"]
        run(["openroad", "-exit", "-no_init", str(ROOT / "flow/report_flow.tcl")],
            work / "report.log", env)

        report = (work / "report.log").read_text()
        tables = parse_slack_tables(report)
        antenna = read_count(report, "antenna_violations")
        unrouted = read_count(report, "unrouted_nets")
        route_drc = count_route_drc((reports / "5_route_drc.rpt").read_text())
        klayout_drc = count_klayout_drc((reports / "6_drc.lyrdb").read_text())
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"route_drc = {route_drc}")
    print(f"klayout_drc = {klayout_drc}")
    print(f"antenna_violations = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"violations = {route_drc + klayout_drc + antenna + unrouted}")
    print(f"setup_slack_ns = {worst_slack(tables, 'max'):.4f}")
    print(f"hold_slack_ns = {worst_slack(tables, 'min'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
