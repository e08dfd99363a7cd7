"""DNL and INL of the DAC from its bit currents or its measured levels."""
import math

from . import CODES


def _finite(values, name):
    values = [float(value) for value in values]
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{name} holds a value that is not finite: {value}")
    return values


def levels_from_bits(bit_currents):
    """The 256 output levels, bit x weighing bit_currents[x] (LSB first)."""
    bits = _finite(bit_currents, "bit currents")
    if len(bits) != 8:
        raise ValueError(f"expected 8 bit currents, got {len(bits)}")
    return [sum(current for x, current in enumerate(bits) if code >> x & 1) for code in range(CODES)]


def dnl_inl(levels):
    """DNL of each step and INL of each code, in LSB of the endpoint line.

    The LSB is the mean step from code 0 to code 255, so a gain error (which the trim removes) does not appear.
    """
    levels = _finite(levels, "levels")
    if len(levels) != CODES:
        raise ValueError(f"expected {CODES} levels, got {len(levels)}")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("levels do not rise from code 0 to code 255")
    dnl = [(levels[k + 1] - levels[k]) / lsb - 1 for k in range(CODES - 1)]
    inl = [(levels[k] - levels[0]) / lsb - k for k in range(CODES)]
    return dnl, inl


def worst(values):
    """Index and magnitude of the largest |value|; the first such index wins a tie."""
    values = _finite(values, "values")
    if not values:
        raise ValueError("no values to pick the worst from")
    index = max(range(len(values)), key=lambda k: (abs(values[k]), -k))
    return index, abs(values[index])
