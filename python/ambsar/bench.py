"""Command benches: codes and fullscale on the whole macro (fullscale then the model at the same trim word), cmp
on the analog core with forced codes.

    python3 -m ambsar.bench codes|fullscale|cmp|excursion     (run by signoff, from the project's root)
"""
import pathlib
import sys

from . import LSB, T255_IDEAL
from .converter import TRIM_TEMP, TRIM_VDD, Converter, environment
from . import model
from .decision import Decisions, flip_point
from .icarus import Model, ModelError
from .ngspice import SimulationError
from .transfer import find_transition, gain_error_lsb, worst_code_error
from .trim import NOMINAL

ROOT = pathlib.Path(__file__).resolve().parents[2]

# 16 inputs at (k + 0.5) LSB: both ends, the 17-LSB ladder, and codes either side of the three major carries
CODES_INPUTS = [0, 17, 34, 61, 66, 85, 102, 125, 130, 153, 170, 189, 194, 221, 238, 255]
SEARCH_STEPS = 7
SEARCH_SPAN = 3 * LSB
# before trim the 255th transition may lie anywhere the trim can reach (16 words of 1/256 of full scale each
# way), so its search spans that with a bracket as fine as the trimmed search's
UNTRIMMED_SPAN = 16 * LSB
UNTRIMMED_STEPS = 10


def show(name, value):
    print(f"{name} = {value:.6g}")


def trimmed(converter, env, untrimmed=False):
    """Trim at the row's process, 1.8 V and 27 C; returns the word and the frames it used.

    With untrimmed, the 255th transition at the nominal word is searched first, as the tester sees it before
    trimming, and its gain error printed."""
    frames = converter.search_frames() + converter.settle_frames() + SEARCH_STEPS + 4
    if untrimmed:
        frames += UNTRIMMED_STEPS + 3
    converter.start(TRIM_VDD, TRIM_VDD, TRIM_TEMP, frames, NOMINAL, T255_IDEAL)
    if untrimmed:
        converter.convert(T255_IDEAL)
        show("gain_err_untrimmed_lsb", gain_error_lsb(t255(converter, NOMINAL, UNTRIMMED_SPAN, UNTRIMMED_STEPS)))
    word, conversions = converter.search_trim()
    show("trim_word", word)
    show("trim_conversions", len(conversions))
    return word


def t255(converter, word, span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """The 255th transition by bisection on the input within span of the ideal, at the present supply and
    temperature."""
    converter.use_word(word)

    def reaches(current):
        return converter.convert(current) == 255

    return find_transition(reaches, T255_IDEAL - span, T255_IDEAL + span, steps)


def codes(env):
    with Converter(ROOT, env) as converter:
        measure_codes(converter, env)


def fullscale(env):
    with Converter(ROOT, env) as converter:
        word, at_row = measure_fullscale(converter, env)
    model_t255(env, word, at_row)


def model_t255(env, word, transistors):
    """The model's 255th transition at this corner and draw, at the transistors' trim word, by the same
    bisection; noise off, since the transistors' transient has none."""
    values, _, _ = model.extract(env, word)
    values["noise_rms"] = 0.0
    converter = Model(env["folder"], values, env["fclk"], word)

    def reaches(current):
        return converter.convert([current], "t255")[0] == 255

    found = find_transition(reaches, T255_IDEAL - SEARCH_SPAN, T255_IDEAL + SEARCH_SPAN, SEARCH_STEPS)
    show("t255_model_ua", found * 1e6)
    show("t255_diff_lsb", abs(found - transistors) / LSB)


FLIP_STEPS = 8
MISSED = 1e3


def cmp(env):
    """Flip point and resolution time at codes 1, 127 and 254, each also after an overdriven cycle."""
    decisions = Decisions(ROOT, env)
    try:
        times = []
        for code in (1, 127, 254):
            flip = flip_point(decisions, code, FLIP_STEPS)
            show(f"flip_{code}_lsb", (flip - (code + 0.5) * LSB) / LSB)
            overdrive = code + 64 if code + 64 < 256 else code - 64
            for sign, expected in ((1, 1), (-1, 0)):
                current = flip + 0.5 * sign * LSB
                for name, codes in (("", [code]), ("_after_overdrive", [overdrive, code])):
                    time = decisions.resolve(current, codes, expected)
                    value = MISSED if time is None else time * 1e9
                    label = "plus" if sign > 0 else "minus"
                    show(f"resolve_{code}_{label}{name}_ns", value)
                    times.append(value)
        show("resolve_ns", max(times))
    finally:
        decisions.close()


def measure_codes(converter, env):
    word = trimmed(converter, env)
    inputs = [(k + 0.5) * LSB for k in CODES_INPUTS]
    converter.start(env["vdd"], env["vddd"], env["temp"], len(inputs) + 2, word, T255_IDEAL)
    converter.convert(T255_IDEAL)
    results = [converter.convert(current) for current in inputs]
    for k, code in zip(CODES_INPUTS, results):
        print(f"code_{k} = {code}")
    show("err_lsb", worst_code_error(inputs, results))

    begin = converter.track_time(1)
    end = converter.track_time(len(inputs) + 1)
    idd = -(converter.average("i(vdda)", begin, end) + converter.average("i(vddd)", begin, end))
    show("idd_ua", idd * 1e6)
    show("x_max_v", converter.extreme("max", "v(xdut.xcore.x)", begin, end))
    show("x_min_v", converter.extreme("min", "v(xdut.xcore.x)", begin, end))


def measure_fullscale(converter, env):
    word = trimmed(converter, env, untrimmed=True)
    at_trim = t255(converter, word)
    show("residual_lsb", gain_error_lsb(at_trim))
    converter.start(env["vdd"], env["vddd"], env["temp"], SEARCH_STEPS + 4, word, T255_IDEAL)
    converter.convert(T255_IDEAL)
    at_row = t255(converter, word)
    show("t255_ua", at_row * 1e6)
    show("t255_trim_ua", at_trim * 1e6)
    show("gain_err_lsb", gain_error_lsb(at_row))
    return word, at_row


MSB_LINE = "v(xdut.xcore.xdac.n7)"


def excursion(env):
    """x's excursion in each decision, and the MSB's stage-2 gate line, for inputs either side of mid-scale."""
    inputs = [128.5 * LSB, 136.5 * LSB]
    with Converter(ROOT, env, probes=[MSB_LINE]) as converter:
        converter.start(env["vdd"], env["vddd"], env["temp"], len(inputs) + 2, 16, T255_IDEAL)
        converter.convert(T255_IDEAL)
        codes = [converter.convert(current) for current in inputs]
        worst_x = worst_line = 0.0
        for frame, (current, code) in enumerate(zip(inputs, codes), start=1):
            show(f"code_{current / LSB:.1f}".replace(".", "p"), code)
            line_start = converter.value_at(MSB_LINE, converter.edge(1 + 10 * frame) - 1e-9)
            for decision in range(8):
                edge = converter.edge(1 + decision + 10 * frame)
                release = edge + converter.period / 2
                rest = converter.value_at("v(xdut.xcore.x)", release - 1e-9)
                high = converter.extreme("max", "v(xdut.xcore.x)", release, edge + converter.period)
                low = converter.extreme("min", "v(xdut.xcore.x)", release, edge + converter.period)
                line_high = converter.extreme("max", MSB_LINE, edge, edge + converter.period)
                line_low = converter.extreme("min", MSB_LINE, edge, edge + converter.period)
                swing = 1e3 * max(high - rest, rest - low)
                line = 1e3 * max(line_high - line_start, line_start - line_low)
                label = f"{current / LSB:.1f}".replace(".", "p")
                show(f"x_swing_mv_{label}_b{7 - decision}", swing)
                show(f"msb_line_mv_{label}_b{7 - decision}", line)
                worst_x = max(worst_x, swing)
                worst_line = max(worst_line, line)
        show("x_swing_mv", worst_x)
        show("msb_line_mv", worst_line)


BENCHES = {"codes": codes, "fullscale": fullscale, "cmp": cmp, "excursion": excursion}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m ambsar.bench {'|'.join(BENCHES)}")
    env = environment()
    try:
        BENCHES[argv[1]](env)
    except (SimulationError, ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
