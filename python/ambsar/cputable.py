"""CPU table of a sign-off run: bench, runs, CPU minutes, longest run.

    python3 -m ambsar.cputable build/signoff/ambsar/spec > doc/cpu.md

Each run is one ngspice thread in its own folder, so its CPU time is taken as the span from the folder's first
file to its last write.
"""
import os
import pathlib
import sys


def run_seconds(folder):
    stats = [entry.stat() for entry in os.scandir(folder) if entry.is_file()]
    if not stats:
        raise ValueError(f"{folder} holds no files")
    begin = min(min(stat.st_ctime, stat.st_mtime) for stat in stats)
    end = max(stat.st_mtime for stat in stats)
    return end - begin


def table(spec_folder):
    spec_folder = pathlib.Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir())
    if not benches:
        raise ValueError(f"no bench folders in {spec_folder}")
    rows = []
    for bench in benches:
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            rows.append((bench.name, len(runs), sum(runs), max(runs)))
    return rows


HEADER = """# CPU table

CPU per bench of the sign-off run of signoff/ambsar.toml in `.ci/run` on a clean clone with 8 cores (the DAC's
capacitance extraction, the other blocks' schematics), written by `make cpu-table` (python/ambsar/cputable.py)
from that run's folders (build/signoff/ambsar/spec). Each ngspice run is one thread; the flow runs on two cores, so
its CPU is about twice the span shown.
"""


def markdown(rows):
    lines = ["| bench | runs | CPU (min) | longest run (min) |", "|---|---|---|---|"]
    for name, count, total, longest in rows:
        lines.append(f"| {name} | {count} | {total / 60:.1f} | {longest / 60:.1f} |")
    total = sum(row[2] for row in rows)
    lines.append(f"| all | {sum(row[1] for row in rows)} | {total / 60:.1f} | |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m ambsar.cputable SPEC_FOLDER")
    try:
        rows = table(argv[1])
        print(HEADER)
        print(markdown(rows), end="")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
