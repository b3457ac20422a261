#!/usr/bin/env python3
"""Type out tools/readpower_kit.sp, the readpower bench with every kit cell from its layout.

The deck is benches/readpower.sp with one unpowered instance of each kit cell of the core
after the core, so that tools/design.toml, which extracts kit cells, extracts every one of
them and not only those that the deck places itself.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "gen"))

import decks  # noqa: E402


def deck() -> str:
    lines = decks.readpower(kit_layout=True)
    lines[0] = "Eismark readpower, every kit cell from its layout: 32 reads at 50 MHz, power from the board supply"
    lines[1] = "* Typed out by tools/readpower_kit.py, do not edit by hand"
    return "\n".join(lines) + "\n"


def main(argv) -> int:
    target = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().with_suffix(".sp")
    target.write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
