"""Phase margin and DC loop gain of every feedback loop of the macro, from each block's loop-gain deck.

    python3 -m ambsar.loops      (signoff runs it as the loops bench, from the project's root)

Each deck breaks its block's loops at one point and prints, for every loop NAME, pm_deg_NAME, dc_gain_NAME (the
loop gain's magnitude at its lowest frequency, linear) and min_gain_NAME (the least the block needs). A loop
whose DC gain is below its minimum has stopped doing its job, whatever its phase says, so its margin is taken as
zero. The decks run here on the corner's models and the listed cells, one ngspice process each; the bench's
figure is the worst margin of all.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

from .logvalues import number

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECKS = {"cmp": "benches/cmp_loop.sp", "th": "benches/th_loop.sp", "dac": "benches/dac_loop.sp"}
DEAD_LOOP_MARGIN = 0.0
_OWN_CELLS = re.compile(r"^\s*\.include\s+\S*spice/ambsar\w*\.spice\s*$", re.IGNORECASE)
_FIGURE = re.compile(r"^\s*(pm_deg|dc_gain|min_gain)_([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$")


def deck_text(source, header, netlist):
    """The block's deck on the corner's header and cells: its title, then the includes, then its body less any
    include of the project's own cells, which the netlist already holds."""
    lines = source.splitlines()
    if not lines:
        raise ValueError("empty deck")
    body = [line for line in lines[1:] if not _OWN_CELLS.match(line)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def read_loops(text):
    """Each loop's (margin, DC gain, minimum gain) from a deck's printed lines. A loop must print all three,
    once, as finite numbers, with gains that are not negative; a deck that names no loop fails."""
    loops = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        kind, name, word = match.groups()
        value = number(f"{kind}_{name}", word)
        entry = loops.setdefault(name, {})
        if kind in entry and entry[kind] != value:
            raise ValueError(f"{kind}_{name} printed twice, as {entry[kind]} and {value}")
        entry[kind] = value
    if not loops:
        raise ValueError("no loop printed its margin and gain")
    result = {}
    for name, entry in loops.items():
        missing = [kind for kind in ("pm_deg", "dc_gain", "min_gain") if kind not in entry]
        if missing:
            raise ValueError(f"loop {name} did not print {', '.join(missing)}")
        if entry["dc_gain"] < 0 or entry["min_gain"] <= 0:
            raise ValueError(f"loop {name}: a loop gain magnitude must be positive")
        result[name] = (entry["pm_deg"], entry["dc_gain"], entry["min_gain"])
    return result


def judged_margin(margin, gain, minimum):
    """The margin that counts: the phase margin, or zero for a loop whose DC gain is below its minimum."""
    return margin if gain >= minimum else DEAD_LOOP_MARGIN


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
    for block, path in DECKS.items():
        deck = folder / f"loop_{block}.sp"
        deck.write_text(deck_text((ROOT / path).read_text(), header, netlist))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / f"loop_{block}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
            print(f"error: the {block} loop deck failed; see loop_{block}.log", file=sys.stderr)
            return 1
        try:
            loops = read_loops(run.stdout)
        except ValueError as error:
            print(f"error: the {block} loop deck: {error}", file=sys.stderr)
            return 1
        for name, (margin, gain, minimum) in loops.items():
            judged = judged_margin(margin, gain, minimum)
            print(f"pm_{block}_{name}_deg = {judged:.4g}")
            print(f"dc_gain_{block}_{name} = {gain:.4g}")
            if judged != margin:
                print(f"* the {block} {name} loop has a DC gain of {gain:.4g} against its minimum {minimum:.4g}: "
                      f"its phase margin of {margin:.4g} deg is not counted")
            margins[f"{block}_{name}"] = judged
    loop, margin = worst_margin(margins)
    print(f"pm_deg = {margin:.4g}")
    print(f"* least margin: the {loop} loop")
    return 0


if __name__ == "__main__":
    sys.exit(main())
