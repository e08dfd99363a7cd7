"""Phase margin of every feedback loop of the macro, from each block's loop-gain deck.

    python3 -m ambsar.loops      (signoff runs it as the loops bench, from the project's root)

Each deck breaks its block's loops at one point and prints pm_deg, its own worst. The decks run here on the
corner's models and the listed cells, one ngspice process each, and the worst of them is the bench's figure.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

from .logvalues import read_values

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECKS = {"cmp": "benches/cmp_loop.sp", "th": "benches/th_loop.sp", "dac": "benches/dac_loop.sp"}
_OWN_CELLS = re.compile(r"^\s*\.include\s+\S*spice/ambsar\w*\.spice\s*$", re.IGNORECASE)


def deck_text(source, header, netlist):
    """The block's deck on the corner's header and cells: its title, then the includes, then its body less any
    include of the project's own cells, which the netlist already holds."""
    lines = source.splitlines()
    if not lines:
        raise ValueError("empty deck")
    body = [line for line in lines[1:] if not _OWN_CELLS.match(line)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def worst_margin(margins):
    """The loop with the least phase margin; margins maps a loop's name to degrees. The first wins a tie."""
    if not margins:
        raise ValueError("no loop margins")
    for name, value in margins.items():
        if not math.isfinite(value):
            raise ValueError(f"the {name} margin is not finite: {value}")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    margins = {}
    for name, path in DECKS.items():
        deck = folder / f"loop_{name}.sp"
        deck.write_text(deck_text((ROOT / path).read_text(), header, netlist))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / f"loop_{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
            print(f"error: the {name} loop deck failed; see loop_{name}.log", file=sys.stderr)
            return 1
        try:
            margins[name] = read_values(run.stdout, ["pm_deg"])["pm_deg"]
        except ValueError as error:
            print(f"error: the {name} loop deck: {error}", file=sys.stderr)
            return 1
        print(f"pm_{name}_deg = {margins[name]:.4g}")
    loop, margin = worst_margin(margins)
    print(f"pm_deg = {margin:.4g}")
    print(f"* least margin: the {loop} loops")
    return 0


if __name__ == "__main__":
    sys.exit(main())
