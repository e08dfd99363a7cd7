"""Datasheet plots: the transfer and the DNL and INL of the worst DNL draw, and the model's output spectrum.

    python3 -m ambsar.plots --dnl FOLDER [FOLDER ...] --codes FILE --out FOLDER [--spectrum-title TEXT]

Each --dnl folder is the output of a signoff run or sim of the dnl bench; every draw's run.log under
spec/dnl/CORNER_sample_N is read, and a draw without one fails. The codes file holds one code a line.
"""
import argparse
import pathlib
import re
import sys

from . import CODES, LSB
from .dnl import BITS, figures
from .linearity import dnl_inl, levels_from_bits
from .logvalues import read_values
from .mismatch import views

RECORD = 4096
RATE = 400e3
WIDTH, HEIGHT, DPI = 6, 4, 100
_DRAW = re.compile(r"^(?P<corner>.+)_sample_(?P<draw>\d+)$")


def dnl_draws(folders):
    """(corner, draw, run.log, view) of every dnl draw under the folders."""
    draws = []
    for folder in folders:
        folder = pathlib.Path(folder)
        runs = folder / "spec" / "dnl"
        if not runs.is_dir():
            raise ValueError(f"{folder}: no dnl runs")
        extracted, _ = views(folder)
        view = "extracted DAC" if "ambsar_dac" in extracted else "schematic DAC"
        for run in sorted(runs.iterdir()):
            match = _DRAW.match(run.name)
            if not match:
                continue
            log = run / "run.log"
            if not log.is_file():
                raise ValueError(f"{run}: no run.log")
            draws.append((match["corner"], int(match["draw"]), log, view))
    if not draws:
        raise ValueError("no dnl draws in " + ", ".join(str(folder) for folder in folders))
    return draws


def worst_draw(draws, read=lambda log: figures(log.read_text())["dnl_lsb"]):
    """The draw with the largest DNL; the first wins a tie."""
    best = None
    for draw in draws:
        try:
            value = read(draw[2])
        except ValueError as error:
            raise ValueError(f"{draw[2]}: {error}") from None
        if best is None or value > best[1]:
            best = (draw, value)
    return best


def draw_levels(log):
    values = read_values(pathlib.Path(log).read_text(), BITS + ["i_zero"])
    return [values["i_zero"] + level for level in levels_from_bits([values[name] for name in BITS])]


def sar_code(levels, current):
    """The code that an ideal comparator's successive approximation gives on these DAC levels."""
    code = 0
    for bit in reversed(range(8)):
        trial = code | 1 << bit
        if current > levels[trial]:
            code = trial
    return code


def read_codes(path):
    lines = pathlib.Path(path).read_text().split()
    if len(lines) != RECORD:
        raise ValueError(f"{path}: {len(lines)} codes, expected {RECORD}")
    codes = []
    for line in lines:
        if not re.fullmatch(r"\d+", line) or int(line) >= CODES:
            raise ValueError(f"{path}: not a code: {line!r}")
        codes.append(int(line))
    return codes


def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.4, "lines.linewidth": 0.8})
    return pyplot


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def transfer_plot(levels, title, path):
    import numpy
    pyplot = _figure()
    currents = numpy.linspace(0, CODES * LSB, 8 * CODES * 10 + 1)
    codes = [sar_code(levels, current) for current in currents]
    ideal = numpy.clip(numpy.floor(currents / LSB + 1e-9), 0, CODES - 1)
    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT))
    axes.plot(currents * 1e6, ideal, color="0.7", drawstyle="steps-post", label="ideal")
    axes.plot(currents * 1e6, codes, color="C0", drawstyle="steps-post", label="DAC levels")
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("code")
    axes.set_xlim(0, CODES * LSB * 1e6)
    axes.set_ylim(0, CODES)
    axes.set_title(title)
    axes.legend(loc="upper left")
    inset = axes.inset_axes([0.58, 0.08, 0.38, 0.42])
    near = (currents > 124 * LSB) & (currents < 132 * LSB)
    inset.plot(currents[near] * 1e6, ideal[near], color="0.7", drawstyle="steps-post")
    inset.plot(currents[near] * 1e6, numpy.array(codes)[near], color="C0", drawstyle="steps-post")
    inset.set_title("codes 124-131", fontsize=7)
    inset.tick_params(labelsize=6)
    _save(pyplot, figure, path)


def linearity_plot(levels, title, path):
    pyplot = _figure()
    dnl, inl = dnl_inl(levels)
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT))
    top.plot(range(1, CODES), dnl, color="C0", drawstyle="steps-mid")
    top.set_ylabel("DNL (LSB)")
    top.set_title(title)
    bottom.plot(range(CODES), inl, color="C1")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, CODES - 1)
    _save(pyplot, figure, path)


def spectrum_plot(codes, rate, title, path):
    import numpy
    pyplot = _figure()
    record = numpy.asarray(codes, dtype=float)
    amplitude = numpy.abs(numpy.fft.rfft(record - record.mean())) * 2 / len(record)
    full_scale = CODES / 2
    level = 20 * numpy.log10(numpy.maximum(amplitude / full_scale, 1e-12))
    frequency = numpy.arange(len(amplitude)) * rate / len(record)
    figure, axes = pyplot.subplots(figsize=(WIDTH, HEIGHT))
    axes.plot(frequency[1:] / 1e3, level[1:], color="C0")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("amplitude (dBFS)")
    axes.set_xlim(0, rate / 2e3)
    axes.set_ylim(-120, 5)
    axes.set_title(title)
    _save(pyplot, figure, path)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ambsar.plots")
    parser.add_argument("--dnl", nargs="+", required=True)
    parser.add_argument("--codes", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--spectrum-title", default="Output spectrum, model, 4096 points")
    parser.add_argument("--rate", type=float, default=RATE)
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    try:
        (corner, draw, log, view), dnl = worst_draw(dnl_draws(args.dnl))
        levels = draw_levels(log)
        codes = read_codes(args.codes)
        out.mkdir(parents=True, exist_ok=True)
        transfer_plot(levels, f"Transfer, draw {draw} at {corner}, {view}", out / "ambsar_transfer.png")
        linearity_plot(levels, f"DNL and INL, draw {draw} at {corner}, {view} (worst DNL {dnl:.2f} LSB)",
                       out / "ambsar_dnl.png")
        spectrum_plot(codes, args.rate, args.spectrum_title, out / "ambsar_spectrum.png")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"worst dnl draw: {corner} draw {draw}, {dnl:.4g} LSB ({log})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
