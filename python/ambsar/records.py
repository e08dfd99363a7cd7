"""Long records on the model, outside CI, with the parameters that a model bench run printed.

    python3 -m ambsar.records histogram|spectrum RUN_LOG FOLDER [POINTS]
"""
import pathlib
import sys

from . import FULL_SCALE, LSB
from .histogram import figures, ramp_inputs
from .icarus import PARAMETERS, Model, ModelError
from .logvalues import read_values
from .spectrum import coherent_cycles, enob, sfdr_db, sine_record, sndr_db

HISTOGRAM_POINTS = 256 * 256
SPECTRUM_POINTS = 65536
AMPLITUDE = 0.97 * FULL_SCALE / 2


def model_from(log, folder):
    text = pathlib.Path(log).read_text()
    values = read_values(text, PARAMETERS + ["noise_seed"])
    seed = int(values.pop("noise_seed"))
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return Model(folder, values, word=int(values["trim_word"]), seed=seed), values


def histogram(model, points):
    # two LSB beyond each end, so that both end codes fill
    codes = model.convert(ramp_inputs(points, -2 * LSB, FULL_SCALE + 2 * LSB), "ramp")
    return figures(codes)


def spectrum(model, points):
    cycles = coherent_cycles(points)
    codes = model.convert(sine_record(points, cycles, AMPLITUDE, FULL_SCALE / 2), "sine")
    sndr = sndr_db(codes, cycles)
    return {"points": points, "cycles": cycles, "sndr_db": sndr, "enob": enob(sndr),
            "sfdr_db": sfdr_db(codes, cycles)}


def main(argv):
    if len(argv) not in (4, 5) or argv[1] not in ("histogram", "spectrum"):
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    kind, log, folder = argv[1:4]
    try:
        model, _ = model_from(log, folder)
        if kind == "histogram":
            results = histogram(model, int(argv[4]) if len(argv) == 5 else HISTOGRAM_POINTS)
        else:
            results = spectrum(model, int(argv[4]) if len(argv) == 5 else SPECTRUM_POINTS)
    except (OSError, ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
