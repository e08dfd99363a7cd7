"""The crossings table: each block's shortest bench at the crossings of process, supply, temperature and passives,
held to the block budgets of the plan.

    python3 -m ambsar.crossings build/crossings > doc/crossings.md

`make crossings` runs the benches (signoff sim crossings/sweep.toml BENCH --corner CASE) into
build/crossings/BENCH/CASE and then writes the table. A run whose log is missing, or lacks a figure that the
table needs, is a failure in the table, and the command then exits with status 1.
"""
import pathlib
import re
import sys

from .logvalues import read_values

CASES = ("ff_1v62_85", "ff_1v98_m40", "ss_1v98_85", "sf_1v62_m40", "sf_1v62_85", "sf_1v98_85", "fs_1v62_m40",
         "fs_1v62_85", "fs_1v98_85", "tt_passives_high", "tt_passives_low", "tt_vdda_low", "tt_vddd_low")


class Budget:
    """A bound on one figure: kind is "min" or "max", abs compares the magnitude, against names another figure of
    the same run as the bound."""

    def __init__(self, figure, kind, limit, source, magnitude=False, against=None):
        self.figure, self.kind, self.limit, self.source = figure, kind, limit, source
        self.magnitude, self.against = magnitude, against

    def bound(self, values):
        return values[self.against] if self.against else self.limit

    def missed(self, values):
        value = abs(values[self.figure]) if self.magnitude else values[self.figure]
        bound = self.bound(values)
        return value < bound if self.kind == "min" else value > bound

    def names(self):
        return [self.figure] + ([self.against] if self.against else [])

    def text(self):
        what = f"|{self.figure}|" if self.magnitude else self.figure
        sign = ">=" if self.kind == "min" else "<="
        bound = self.against if self.against else f"{self.limit:g}"
        return f"{what} {sign} {bound} ({self.source})"


# the figures shown for each bench, then its budgets
BENCHES = {
    "iunit_trim": (("itr16_na", "step_min_pct", "step_max_pct", "idd_ua"), (
        Budget("step_min_pct", "min", 0.31, "trim step 0.39 +- 0.08 %"),
        Budget("step_max_pct", "max", 0.47, "trim step 0.39 +- 0.08 %"),
        Budget("idd_ua", "max", 15, "iunit supply"))),
    "drv_edges": (("edge_ns", "gap_smp_hld_ns", "gap_hld_smp_ns", "overlap_on_ns", "overlap_off_ns", "idd_ua"), (
        Budget("edge_ns", "max", 2, "edges into their loads"),
        Budget("gap_smp_hld_ns", "min", 0, "gate switch opens before the drain moves"),
        Budget("gap_hld_smp_ns", "min", 0, "drain back on the input before the gate switch closes"),
        Budget("overlap_on_ns", "min", 0, "bit switches make before break"),
        Budget("overlap_off_ns", "min", 0, "bit switches make before break"),
        Budget("idd_ua", "max", 10, "driver supply"))),
    "cmp_resolve": (("vm_v", "flip_lsb", "x_peak_mv", "resolve_ns"), (
        Budget("resolve_ns", "max", 100, "half-LSB decision"),
        Budget("flip_lsb", "max", 0.3, "comparator offset", magnitude=True),
        Budget("x_peak_mv", "max", 100, "x bounded within V_M +- 100 mV"))),
    "cmp_loop": (("pm_deg_reset", "dc_gain_reset", "pm_deg_sink", "dc_gain_sink", "pm_deg_source",
                  "dc_gain_source", "pm_deg"), (
        Budget("pm_deg", "min", 45, "every loop 45 deg, loops row"),
        Budget("dc_gain_reset", "min", None, "reset loop gain", against="min_gain_reset"),
        Budget("dc_gain_sink", "min", None, "sinking bound's gain", against="min_gain_sink"),
        Budget("dc_gain_source", "min", None, "sourcing bound's gain", against="min_gain_source"))),
    # the extracted netlist has no device names to probe, so dac_bits gives each stack's drain voltage, not its
    # margin above V_DSsat
    "dac_bits": (("ratio_err_lsb_b7", "fs_change_over_x_lsb", "vds_out_unit_min_v", "vds_out_cascode_min_v",
                  "idd_code0"), (
        Budget("ratio_err_lsb_b7", "max", 0.1, "MSB ratio error", magnitude=True),
        Budget("idd_code0", "max", 70e-6, "DAC supply 70 uA"))),
    # dac_headroom names devices, so it runs on the schematic only (as every bench of the sweep does)
    "dac_headroom": (("margin_s1_unit_mv", "margin_ref_cascode_mv", "margin_s2_unit_mv", "margin_s2_out_cascode_mv",
                      "margin_worst_mv"), (
        Budget("margin_worst_mv", "min", 100, "every stack 100 mV above V_DSsat"),)),
    "dac_loop": (("pm_deg_gline", "dc_gain_gline", "ugf_hz"), (
        Budget("pm_deg_gline", "min", 45, "every loop 45 deg, loops row"),
        Budget("dc_gain_gline", "min", None, "gate-line loop gain", against="min_gain_gline"))),
    "th_hold": (("held_minus_iin_lsb_worst", "pedestal_lsb_worst", "droop_lsb_worst", "rout_mohm",
                 "iin_move_mv_worst"), (
        Budget("pedestal_lsb_worst", "max", 0.16, "pedestal 0.16 LSB", magnitude=True),
        Budget("droop_lsb_worst", "max", 0.05, "droop 0.05 LSB"),
        Budget("rout_mohm", "min", 25, "held-current change, 25 Mohm"),
        Budget("iin_move_mv_worst", "max", 50, "input node within 50 mV"))),
    "th_track": (("settle_up_ns", "settle_down_ns", "settle_ns"), (
        Budget("settle_ns", "max", 200, "track to 0.1 LSB in 200 ns"),)),
    "th_loop": (("pm_deg_track", "dc_gain_track", "pm_deg_boost", "dc_gain_boost", "noise_lsb_rms",
                 "vds_margin_worst"), (
        Budget("pm_deg", "min", 45, "every loop 45 deg, loops row"),
        Budget("dc_gain_track", "min", None, "track loop gain", against="min_gain_track"),
        Budget("dc_gain_boost", "min", None, "booster gain for 25 Mohm", against="min_gain_boost"),
        Budget("noise_lsb_rms", "max", 0.1, "kT/C 0.1 LSB rms"),
        Budget("vds_margin_worst", "min", 0.1, "every stack 100 mV above V_DSsat"))),
}

_RUN_AT = re.compile(r"^\*\s*run at (.*)$")
_VDDD = re.compile(r"^\.param\s+vddd\s*=\s*(\S+)", re.IGNORECASE)


def run_folder(root, bench, case):
    return pathlib.Path(root) / bench / case / "spec" / bench / case


def conditions(deck_text):
    """The corner a run's deck names on its first line, with vddd where the deck sets it."""
    lines = deck_text.splitlines()
    match = _RUN_AT.match(lines[0]) if lines else None
    if not match:
        raise ValueError("the deck does not say where it ran")
    text = match.group(1)
    for line in lines:
        vddd = _VDDD.match(line)
        if vddd:
            return f"{text}, vddd {float(vddd.group(1)):g} V"
    return text


def read_run(folder, bench):
    """(values, None) for a run that printed every figure its bench needs, or (None, reason)."""
    shown, budgets = BENCHES[bench]
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        return None, "no run log"
    names = list(dict.fromkeys(list(shown) + [n for budget in budgets for n in budget.names()]))
    try:
        return read_values(log.read_text(errors="replace"), names), None
    except ValueError as error:
        return None, f"unread: {error}"


def misses(bench, values):
    return [budget for budget in BENCHES[bench][1] if budget.missed(values)]


def _figure(value):
    return f"{value:.4g}"


def table(root, cases=CASES, benches=tuple(BENCHES)):
    """The markdown table and whether every run could be read."""
    results = {}
    where = {}
    complete = True
    for bench in benches:
        for case in cases:
            folder = run_folder(root, bench, case)
            values, reason = read_run(folder, bench)
            complete = complete and values is not None
            results[bench, case] = (values, reason)
            deck = folder / "run.sp"
            if case not in where and deck.is_file():
                try:
                    where[case] = conditions(deck.read_text(errors="replace"))
                except ValueError:
                    pass

    out = ["# Crossings", "",
           "Each block's shortest bench was run once at the crossings of process, supply, temperature and passives "
           "that the three sign-off corners leave out, on the schematic (pre-layout) netlists. The figures are "
           "held to the block budgets of the plan and to the stability row. This file is written by "
           "`make crossings` (python/ambsar/crossings.py) from the runs' logs; a run that could not be read is "
           "listed as a failure.", "",
           "## Cases", "", "| case | where it ran |", "|---|---|"]
    for case in cases:
        out.append(f"| {case} | {where.get(case, 'no run deck')} |")

    out += ["", "## Summary", "",
            "Each cell names the budgets that the bench misses at that case, or says that it meets them all.", "",
            "| bench | " + " | ".join(cases) + " |", "|---" * (len(cases) + 1) + "|"]
    for bench in benches:
        cells = []
        for case in cases:
            values, reason = results[bench, case]
            if values is None:
                cells.append(f"FAILED ({reason.split(':')[0]})")
            else:
                missed = misses(bench, values)
                cells.append("met" if not missed else "misses " + ", ".join(b.figure for b in missed))
        out.append(f"| {bench} | " + " | ".join(cells) + " |")

    out += ["", "## Figures", ""]
    for bench in benches:
        shown, budgets = BENCHES[bench]
        out += [f"### {bench}", "", "Budgets: " + "; ".join(b.text() for b in budgets) + ".", "",
                "| case | " + " | ".join(shown) + " | misses |", "|---" * (len(shown) + 2) + "|"]
        for case in cases:
            values, reason = results[bench, case]
            if values is None:
                out.append(f"| {case} | " + " | ".join("" for _ in shown) + f" | FAILED: {reason} |")
                continue
            missed = misses(bench, values)
            text = "; ".join(f"{b.figure} {_figure(values[b.figure])}" for b in missed) or "none"
            out.append(f"| {case} | " + " | ".join(_figure(values[name]) for name in shown) + f" | {text} |")
        out.append("")
    return "\n".join(out), complete


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m ambsar.crossings BUILD_FOLDER", file=sys.stderr)
        return 2
    text, complete = table(argv[0])
    sys.stdout.write(text)
    if not complete:
        print("error: some crossing runs are missing or unread; see the table", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
