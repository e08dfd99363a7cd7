"""DNL and INL of one draw, from the bit currents that benches/dnl.sp printed in its run folder.

    python3 -m ambsar.dnl [RUN_LOG]      (signoff runs it after the deck, in $SIGNOFF_DIR)
"""
import os
import pathlib
import sys

from .linearity import dnl_inl, levels_from_bits, worst
from .logvalues import read_values

BITS = [f"i_b{x}" for x in range(8)]


def figures(text):
    values = read_values(text, BITS + ["i_zero"])
    levels = [values["i_zero"] + level for level in levels_from_bits([values[name] for name in BITS])]
    dnl, inl = dnl_inl(levels)
    dnl_step, dnl_worst = worst(dnl)
    inl_code, inl_worst = worst(inl)
    return {"dnl_lsb": dnl_worst, "dnl_step": dnl_step, "inl_lsb": inl_worst, "inl_code": inl_code}


def main(argv):
    path = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        results = figures(path.read_text())
    except (OSError, ValueError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
