"""Code error and gain error of the converter's transfer."""
import math

from . import CODES, LSB, T255_IDEAL


def ideal_code(current):
    """floor(Iin / LSB), held to the code range."""
    if not math.isfinite(current):
        raise ValueError(f"input current is not finite: {current}")
    return min(CODES - 1, max(0, math.floor(current / LSB)))


def code_errors(currents, codes):
    """Each conversion's code minus its ideal code, in LSB."""
    currents = list(currents)
    codes = list(codes)
    if len(currents) != len(codes):
        raise ValueError(f"{len(currents)} inputs against {len(codes)} codes")
    if not codes:
        raise ValueError("no conversions")
    errors = []
    for current, code in zip(currents, codes):
        if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"not a code: {code!r}")
        errors.append(int(code) - ideal_code(current))
    return errors


def worst_code_error(currents, codes):
    """Largest |code - ideal| over the conversions, in LSB."""
    return max(abs(error) for error in code_errors(currents, codes))


def gain_error_lsb(t255):
    """|T255 - 51.0 uA| in LSB, the offset included."""
    if not math.isfinite(t255) or t255 <= 0:
        raise ValueError(f"not a transition current: {t255}")
    return abs(t255 - T255_IDEAL) / LSB


def find_transition(reaches, low, high, steps):
    """Bisection for the input current at which reaches(current) turns true.

    reaches must be false at low and true at high, so a bracket that misses fails; steps bounds the work, giving a
    bracket of (high - low) / 2**steps whose centre is returned. reaches is taken to rise once: a step that came
    out false already shows that low is below the transition, and one that came out true that high is above it,
    so an end of the bracket is tried only where every step went the other way.
    """
    if not low < high:
        raise ValueError("the bracket is empty")
    below, above = low, high
    for _ in range(steps):
        middle = 0.5 * (below + above)
        if reaches(middle):
            above = middle
        else:
            below = middle
    if below == low and reaches(low):
        raise ValueError(f"the transition lies below {low}")
    if above == high and not reaches(high):
        raise ValueError(f"the transition lies above {high}")
    return 0.5 * (below + above)
