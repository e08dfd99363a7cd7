"""The model bench: the core model's parameters from block simulations at this corner and draw, then a coherent
sine record through the real-number model in Icarus.

    python3 -m ambsar.model         (run by signoff, from the project's root)
"""
import math
import os
import sys

from . import FULL_SCALE
from . import parameters as blocks
from .converter import environment
from .icarus import Model, ModelError
from .ngspice import SimulationError
from .spectrum import enob, sine_record, sndr_db

POINTS = 4096
CYCLES = 1021
# 0.26 dB below full scale: the offset and a trimmed gain error of up to 2 LSB stay clear of both ends
AMPLITUDE = 0.97 * FULL_SCALE / 2
CENTRE = FULL_SCALE / 2


def model_parameters(dac_values, core_values, word=None):
    """The SystemVerilog model's plusargs. The held noise and the DAC's current noise add as one sample a
    conversion; with word, the bit currents are scaled to that trim word's full-scale current."""
    scale = 1.0
    measured_word = dac_values["trim_word"]
    if word is not None:
        scale = dac_values["i_fs_word"] / dac_values["i_fs"]
        measured_word = word
    values = {f"i_b{x}": dac_values[f"i_b{x}"] * scale for x in range(8)}
    values["i_zero"] = dac_values["i_zero"]
    values["trim_word"] = measured_word
    for name in ("th_gain", "th_offset", "th_square", "th_droop", "cmp_threshold", "cmp_delay_one",
                 "cmp_charge_one", "cmp_delay_zero", "cmp_charge_zero"):
        values[name] = core_values[name]
    values["noise_rms"] = math.hypot(core_values["th_noise"], dac_values["dac_noise"])
    return values


def extract(env, word=None):
    """Block simulations, then the model's parameters; also every figure that the blocks gave."""
    dac_values = blocks.dac(env, word)
    core_values = blocks.core(env, dac_values)
    return model_parameters(dac_values, core_values, word), dac_values, core_values


def noise_seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else 1


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    env = environment()
    try:
        values, dac_values, core_values = extract(env)
        for name, value in values.items():
            show(name, value)
        figures = {name: dac_values[name] for name in ("i_fs", "dac_x_capacitance", "dac_x_conductance",
                                                        "dac_noise", "itr_v")}
        figures.update(core_values)
        for name, value in figures.items():
            if name not in values and math.isfinite(value):
                show(name, value)
        model = Model(env["folder"], values, env["fclk"], int(values["trim_word"]), noise_seed())
        codes = model.convert(sine_record(POINTS, CYCLES, AMPLITUDE, CENTRE), "sine")
        # the record's codes stay for the datasheet's spectrum
        (env["folder"] / "sine_codes.txt").replace(env["folder"] / "codes.txt")
        sndr = sndr_db(codes, CYCLES)
    except (SimulationError, ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    show("noise_seed", noise_seed())
    show("sndr_db", sndr)
    show("enob", enob(sndr))
    return 0


if __name__ == "__main__":
    sys.exit(main())
