#!/usr/bin/env python3
"""Sequencer logic bench: self-checking testbench and reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Figure, testbench and sources of each run
RUNS = [
    ("failures", "seq_tb",
     ["rtl/eismark_seq_tb.sv", "rtl/eismark_core_model.sv", "rtl/eismark_seq.sv"]),
    ("reset_unknowns", "seq_reset_tb",
     ["rtl/eismark_seq_reset_tb.sv", "rtl/eismark_seq.sv"]),
]


class BenchError(Exception):
    pass


def read_count(text, name):
    """Return the one non-negative count printed as 'name = N' in a log."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name}' is not a count: {values[0]}")
    return int(values[0])


def simulate(name, testbench, sources, work):
    image = work / f"{testbench}.vvp"
    log = work / f"{testbench}.log"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed for {name}:\n{compiled.stderr}")

    # The benches end on $finish, so vvp exits 0 even with failed checks
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=work, timeout=600)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} for {name}, see {log}")
    return read_count(run.stdout, name)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        counts = {name: simulate(name, testbench, sources, work)
                  for name, testbench, sources in RUNS}
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
