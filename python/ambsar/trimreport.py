"""Trim report: the word, its residual and the gain error before and after trim at each corner, from the
fullscale runs of a sign-off run folder.

    python3 -m ambsar.trimreport RUN_FOLDER [RUN_FOLDER ...] --out doc/trim.md [--label TEXT] [--limits FILE]

A run folder is the output of `signoff run` or `signoff sim ... fullscale`; each corner's
spec/fullscale/CORNER/command.log is read from the one folder that holds it. A corner found in none or in two, a
missing log or a missing figure fails, and nothing is written.
"""
import argparse
import pathlib
import re
import sys
import textwrap
import tomllib

from . import LSB, T255_IDEAL
from .bench import SEARCH_SPAN, SEARCH_STEPS, UNTRIMMED_SPAN, UNTRIMMED_STEPS
from .converter import FRAME, SEARCH_BITS, SETTLE_TIME
from .logvalues import read_values
from .mismatch import views
from .trim import NOMINAL, WORDS

CORNERS = ("tt", "slow", "fast")
FIGURES = ["trim_word", "trim_conversions", "gain_err_untrimmed_lsb", "residual_lsb", "t255_trim_ua", "t255_ua",
           "gain_err_lsb"]
MODEL_FIGURES = ["t255_model_ua", "t255_diff_lsb"]
LIMITS = pathlib.Path(__file__).resolve().parents[2] / "signoff" / "ambsar.limits.toml"


def whole(name, value, low, high):
    if value != int(value) or not low <= value <= high:
        raise ValueError(f"{name} is not a whole number from {low} to {high}: {value}")
    return int(value)


def corner_log(folders, corner):
    """The fullscale log of one corner, from the one folder that ran it."""
    runs = [pathlib.Path(folder) / "spec" / "fullscale" / corner for folder in folders]
    found = [run for run in runs if run.is_dir()]
    if not found:
        raise ValueError(f"{corner}: no fullscale run in {', '.join(str(folder) for folder in folders)}")
    if len(found) > 1:
        raise ValueError(f"{corner}: fullscale ran in {' and '.join(str(run) for run in found)}; expected one run")
    log = found[0] / "command.log"
    if not log.is_file():
        raise ValueError(f"{corner}: no fullscale log ({log})")
    return log


def read_corner(folders, corner):
    """The figures that fullscale printed at one corner; the model's pair only where both were printed."""
    log = corner_log(folders, corner)
    text = log.read_text()
    try:
        values = read_values(text, FIGURES)
        printed = [name for name in MODEL_FIGURES if re.search(rf"^\s*{name}\s*=", text, re.MULTILINE)]
        if printed:
            values.update(read_values(text, MODEL_FIGURES))
        values["trim_word"] = whole("trim_word", values["trim_word"], 0, WORDS - 1)
        values["trim_conversions"] = whole("trim_conversions", values["trim_conversions"], 1, 64)
        for name in ("gain_err_untrimmed_lsb", "residual_lsb", "gain_err_lsb", "t255_diff_lsb"):
            if name in values and values[name] < 0:
                raise ValueError(f"{name} is negative: {values[name]}")
        for name in ("t255_trim_ua", "t255_ua", "t255_model_ua"):
            if name in values and values[name] <= 0:
                raise ValueError(f"{name} is not a current: {values[name]}")
    except ValueError as error:
        raise ValueError(f"{corner}: {log}: {error}") from None
    return values


def read_run(folders, corners=CORNERS):
    """Figures of every corner, in the order given; the model's pair must be at all corners or at none."""
    rows = {corner: read_corner(folders, corner) for corner in corners}
    with_model = [corner for corner, values in rows.items() if "t255_model_ua" in values]
    if with_model and len(with_model) != len(rows):
        missing = ", ".join(corner for corner in rows if corner not in with_model)
        raise ValueError(f"the model's 255th transition is missing at {missing}")
    return rows


def conditions(limits, corners=CORNERS):
    """Process, supply and temperature of each corner, from the limits file."""
    with open(limits, "rb") as file:
        table = {corner["name"]: corner for corner in tomllib.load(file).get("corner", [])}
    result = {}
    for name in corners:
        if name not in table:
            raise ValueError(f"{limits}: no corner {name}")
        corner = table[name]
        result[name] = f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
    return result


CLOCK = 4e6
SEARCH_TIME = (SEARCH_BITS + 1) * (SETTLE_TIME + FRAME / CLOCK)
IDEAL = f"{T255_IDEAL * 1e6:.1f} uA"

PROCEDURE = [
    f"The gain is trimmed once, on the production tester at 27 C and 1.8 V, with the static word trim[4:0]. Word t "
    f"scales the unit current by 1 + (t - {NOMINAL})/256, so one step moves the 255th transition (T255) by about "
    f"one LSB, and the {WORDS} words span -6.25 to +5.86 %. Offset is not trimmed and stays in every figure below.",

    f"The search is a successive approximation on the word, with the input held at {IDEAL}, the ideal T255. Each "
    f"trial word is written, the register is held in reset for {SETTLE_TIME * 1e6:g} us while the DAC settles "
    f"(the trim_settle row bounds that wait), and one conversion is made. Code 255 means that T255 lies at or "
    f"below {IDEAL}, so the trial bit is kept. One conversion a bit gives t_f, the largest word whose T255 is not "
    f"above {IDEAL}. One more conversion at t_f + 1, with the input raised by half a step "
    f"({T255_IDEAL * (1 + 0.5 / 256) * 1e6:.1f} uA), tells which of the two words lies nearer, since code 255 "
    f"there keeps t_f + 1. The procedure takes {SEARCH_BITS + 1} conversions and at most as many waits, about "
    f"{SEARCH_TIME * 1e6:.0f} us at {CLOCK / 1e6:.0f} MHz. The word found is then held over supply and "
    f"temperature.",
]

RESULTS = [
    f"The residual is |T255 - {IDEAL}| / LSB at the trimmed word at the trim point (the corner's process, 1.8 V "
    f"and 27 C). The gain error before trim is the same figure at word {NOMINAL}, also at the trim point. The gain "
    f"error after trim is taken at the trimmed word at the corner's own supply and temperature. T255 is found by "
    f"bisection on the input current, {SEARCH_STEPS} steps over +-{SEARCH_SPAN / LSB:.0f} LSB (a bracket of "
    f"{2 * SEARCH_SPAN / LSB / 2 ** SEARCH_STEPS:.2f} LSB); before trim, {UNTRIMMED_STEPS} steps over "
    f"+-{UNTRIMMED_SPAN / LSB:.0f} LSB, the trim's reach (a bracket of "
    f"{2 * UNTRIMMED_SPAN / LSB / 2 ** UNTRIMMED_STEPS:.2f} LSB). LSB = {LSB * 1e9:.0f} nA.",
]


def paragraphs(texts):
    return "\n\n".join(textwrap.fill(text, 115) for text in texts) + "\n"


def table(rows, where):
    model = all("t255_model_ua" in values for values in rows.values())
    head = ["corner", "conditions", "word", "conversions", "T255 at the trim point (uA)", "residual (LSB)",
            f"gain error before trim, word {NOMINAL} (LSB)", "T255 at the corner (uA)", "gain error after trim (LSB)"]
    if model:
        head += ["model T255 (uA)", "model against transistors (LSB)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner, values in rows.items():
        cells = [corner, where[corner], str(values["trim_word"]), str(values["trim_conversions"]),
                 f"{values['t255_trim_ua']:.3f}", f"{values['residual_lsb']:.2f}",
                 f"{values['gain_err_untrimmed_lsb']:.2f}", f"{values['t255_ua']:.3f}",
                 f"{values['gain_err_lsb']:.2f}"]
        if model:
            cells += [f"{values['t255_model_ua']:.3f}", f"{values['t255_diff_lsb']:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines), model


def report(folders, label, limits=LIMITS, corners=CORNERS):
    rows = read_run(folders, corners)
    where = conditions(limits, corners)
    seen = []
    for folder in folders:
        extracted, schematic = views(folder)
        seen.append(f"{folder} (extracted {', '.join(extracted) or 'none'}; schematic {', '.join(schematic) or 'none'})")
    body, model = table(rows, where)
    at_end = [corner for corner, values in rows.items() if values["trim_word"] in (0, WORDS - 1)]
    notes = []
    if at_end:
        notes.append(f"The search reached the end of the trim range at {', '.join(at_end)}.")
    if not model:
        notes.append("The model's 255th transition is not in this run (fullscale printed no t255_model_ua), so the "
                     "model's agreement with the transistors is not measured here.")
    source = (f"Written by `make trim-report` (python/ambsar/trimreport.py) from {label}, the fullscale "
              f"bench a corner, one ngspice run each on the nominal draw. Run folders and views: {'; '.join(seen)}.")
    return ("# Gain trim\n\n" + paragraphs(PROCEDURE) + "\n## Results\n\n" + paragraphs(RESULTS) + "\n" + body
            + "\n\n" + paragraphs([" ".join(notes + [source])]))


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m ambsar.trimreport")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--label", default="")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        text = report(args.folders, args.label or "the run folders below", args.limits)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
