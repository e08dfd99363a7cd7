"""Mismatch draws of the whole converter: the table of doc/mismatch.md from the runs of make fullscale-draws and
make codes-draws.

    python3 -m ambsar.mismatch build/draws_slow build/draws_fast > doc/mismatch.md

Each folder is the output of one `signoff sim mismatch/draws.toml BENCH --corner C --out FOLDER`; every run of
it that is a mismatch draw (a folder CORNER_sample_N) is read. A run that printed no figure is listed as failed.
"""
import pathlib
import re
import sys

from .logvalues import read_values
from .trim import WORDS

FIGURES = {"fullscale": ["trim_word", "gain_err_lsb", "residual_lsb"], "codes": ["trim_word", "err_lsb"]}
WORST = {"fullscale": "gain_err_lsb", "codes": "err_lsb"}
_DRAW = re.compile(r"^(?P<corner>.+)_sample_(?P<draw>\d+)$")


def draw_runs(folder):
    """(bench, corner, draw, run folder) of every mismatch draw under a signoff sim output folder."""
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{folder}: no spec folder")
    runs = []
    for bench in sorted(FIGURES):
        for run in sorted((spec / bench).glob("*_sample_*")) if (spec / bench).is_dir() else []:
            match = _DRAW.match(run.name)
            if match:
                runs.append((bench, match["corner"], int(match["draw"]), run))
    return runs


def views(folder):
    """(extracted cells, schematic cells) that a signoff sim output folder simulated, from its netlists folder:
    NAME.schematic.spice is a schematic, any other NAME.spice an extraction."""
    netlists = pathlib.Path(folder) / "netlists"
    files = sorted(netlists.glob("*.spice")) if netlists.is_dir() else []
    if not files:
        raise ValueError(f"{folder}: no netlists folder to tell the views from")
    schematic = [f.name[:-len(".schematic.spice")] for f in files if f.name.endswith(".schematic.spice")]
    extracted = [f.name[:-len(".spice")] for f in files if not f.name.endswith(".schematic.spice")]
    return extracted, schematic


def read_draw(bench, run):
    """The figures one draw printed; a missing log or figure fails."""
    log = pathlib.Path(run) / "command.log"
    if not log.is_file():
        raise ValueError(f"{run}: no command.log")
    try:
        return read_values(log.read_text(), FIGURES[bench])
    except ValueError as error:
        raise ValueError(f"{run}: {error}") from None


def summary(results):
    """One line a bench and corner. results holds (bench, corner, draw, figures or None for a failed run).
    The worst draw is the one with the largest figure; the first wins a tie."""
    groups = {}
    for bench, corner, draw, figures in results:
        groups.setdefault((bench, corner), []).append((draw, figures))
    lines = []
    for (bench, corner), draws in sorted(groups.items()):
        done = [(draw, figures) for draw, figures in draws if figures is not None]
        failed = sorted(draw for draw, figures in draws if figures is None)
        line = {"bench": bench, "corner": corner, "draws": len(draws), "failed": failed}
        if done:
            name = WORST[bench]
            worst_draw, worst = max(done, key=lambda item: item[1][name])
            words = [int(figures["trim_word"]) for _, figures in done]
            line.update(worst=worst[name], worst_draw=worst_draw, word_low=min(words), word_high=max(words),
                        at_end=sorted(draw for draw, figures in done
                                      if int(figures["trim_word"]) in (0, WORDS - 1)))
        lines.append(line)
    return lines


def table(lines):
    rows = ["| bench | corner | draws | worst (LSB) | worst draw | trim words | at the end of the range | failed runs |",
            "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        if "worst" in line:
            at_end = ", ".join(str(draw) for draw in line["at_end"]) or "none"
            rows.append(f"| {line['bench']} | {line['corner']} | {line['draws']} | {line['worst']:.3g} | "
                        f"{line['worst_draw']} | {line['word_low']}-{line['word_high']} | {at_end} | "
                        f"{', '.join(str(draw) for draw in line['failed']) or 'none'} |")
        else:
            rows.append(f"| {line['bench']} | {line['corner']} | {line['draws']} | | | | | all |")
    return "\n".join(rows)


def main(folders):
    if not folders:
        raise SystemExit("usage: python3 -m ambsar.mismatch FOLDER [FOLDER ...]")
    results = []
    seen = []
    for folder in folders:
        try:
            extracted, schematic = views(folder)
        except ValueError as error:
            raise SystemExit(str(error)) from None
        seen.append(f"{folder}: extracted {', '.join(extracted) or 'none'}; schematic {', '.join(schematic) or 'none'}")
        runs = draw_runs(folder)
        if not runs:
            raise SystemExit(f"{folder}: no mismatch draw was run")
        for bench, corner, draw, run in runs:
            try:
                figures = read_draw(bench, run)
            except ValueError as error:
                print(f"failed run: {error}", file=sys.stderr)
                figures = None
            results.append((bench, corner, draw, figures))
    print("# Mismatch draws of the whole converter\n")
    print("Runs of `make fullscale-draws` and `make codes-draws` (mismatch/draws.toml), one ngspice run a "
          "draw; the trim word is searched at the corner's process, 1.8 V and 27 C with that draw, then held at the "
          "corner. Written by `python3 -m ambsar.mismatch` (python/ambsar/mismatch.py) from the runs' printed "
          "figures; fullscale's figure is gain_err_lsb, codes' is err_lsb. A word of 0 or 31 means the search "
          "reached the end of the trim range.\n")
    print("Views simulated, from each run folder's netlists:\n")
    for line in seen:
        print(f"- {line}")
    print()
    print(table(summary(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
