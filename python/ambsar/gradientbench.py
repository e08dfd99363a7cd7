"""The DAC's 127 to 128 step under a threshold gradient across its drawing.

    python3 -m ambsar.gradientbench      (signoff runs it as the gradient bench, from the project's root)

The DAC of $SIGNOFF_NETLIST is written again by ambsar.gradient for each gradient of GRADIENTS, on the positions
that `make layout` writes, and dac_bits runs on each, one ngspice process at a time. dac_bits prints the signed
step step_mid_lsb, level 128 minus level 127 in LSB of that run's own full scale, since the trim takes out the
gain. The change of a gradient is its step minus the step at zero gradient; the figure is the largest magnitude.
"""
import os
import pathlib
import re
import subprocess
import sys

from .gradient import GradientError, gradient_netlist, read_positions
from .logvalues import number, read_values
from .loops import deck_text

ROOT = pathlib.Path(__file__).resolve().parents[2]
POSITIONS = ROOT / "build/layout/ambsar_dac.positions"
DECK = ROOT / "benches/dac_bits.sp"
STEP = "step_mid_lsb"
MV_PER_MM = 1e-6
REFERENCE = "zero"
_FAILURE = re.compile(r"\berror\b|fatal|singular matrix|timestep too small|aborted", re.IGNORECASE)
# mV/mm along x and y
GRADIENTS = {"zero": (0, 0), "xplus": (1, 0), "yplus": (0, 1), "xminus": (-1, 0), "yminus": (0, -1)}


def failure(output):
    """The first line of an ngspice log that reports a failure, or None; the deck's title is no report."""
    for line in output.splitlines():
        if line.startswith("Circuit:"):
            continue
        if _FAILURE.search(line):
            return line.strip()
    return None


def step_of(text):
    """The signed step that one dac_bits run printed."""
    return read_values(text, [STEP])[STEP]


def step_changes(steps, reference=REFERENCE):
    """Each gradient's step minus the reference's, the reference left out; a missing or garbled step fails."""
    if reference not in steps:
        raise ValueError(f"no step at the reference gradient {reference}")
    for name, value in steps.items():
        number(f"{STEP} at {name}", value)
    if len(steps) < 2:
        raise ValueError("no step under a gradient")
    return {name: value - steps[reference] for name, value in steps.items() if name != reference}


def worst_change(changes):
    """The gradient whose change has the largest magnitude, and that change; the first wins a tie."""
    if not changes:
        raise ValueError("no changes")
    for name, value in changes.items():
        number(f"change at {name}", value)
    name = max(changes, key=lambda key: abs(changes[key]))
    return name, changes[name]


def run(folder, name, netlist, positions, header):
    gx, gy = GRADIENTS[name]
    cells = folder / f"ambsar_dac_{name}.spice"
    cells.write_text(gradient_netlist(netlist, positions, gx * MV_PER_MM, gy * MV_PER_MM))
    deck = folder / f"dac_bits_{name}.sp"
    deck.write_text(deck_text(DECK.read_text(), header, str(cells)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"dac_bits_{name}.log").write_text(output)
    trouble = failure(output)
    if result.returncode != 0 or trouble:
        raise GradientError(f"dac_bits failed at gradient {name} ({trouble or 'exit status'}); "
                            f"see dac_bits_{name}.log")
    return step_of(result.stdout)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    # one thread a run, and the deck read as signoff's own deck runs read it
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    try:
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        if not POSITIONS.exists():
            raise GradientError(f"{POSITIONS.relative_to(ROOT)} is missing: make layout writes it")
        positions = read_positions(POSITIONS.read_text(), str(POSITIONS.relative_to(ROOT)))
        steps = {}
        for name in GRADIENTS:
            steps[name] = run(folder, name, netlist, positions, header)
            print(f"{STEP}_{name} = {steps[name]:.6g}")
        changes = step_changes(steps)
        for name, value in changes.items():
            gx, gy = GRADIENTS[name]
            print(f"step_change_lsb_{name} = {value:.4g}")
            print(f"* {name}: {gx:+g} mV/mm along x, {gy:+g} mV/mm along y")
        name, value = worst_change(changes)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"step_change_lsb = {abs(value):.4g}")
    print(f"* largest change: {name}, {value:+.4g} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
