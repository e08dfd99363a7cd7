"""DNL and INL from the code histogram of a linear ramp that overdrives both ends."""
from . import CODES
from .linearity import worst

MINIMUM_HITS = 16


def ramp_inputs(points, low, high):
    """Input currents of a ramp from low to high, one a conversion, ends included."""
    if points < 2 or not high > low:
        raise ValueError("a ramp needs two or more points and a rising span")
    return [low + (high - low) * n / (points - 1) for n in range(points)]


def counts(codes):
    hits = [0] * CODES
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"not a code: {code!r}")
        hits[code] += 1
    return hits


def dnl_inl(codes):
    """DNL of codes 1..254 and INL of transitions 1..255, in LSB of the mean inner code width.

    Codes 0 and 255 are open-ended and only show that the ramp covered both ends; each inner code's width is its
    share of the hits, so the endpoint line runs through transitions 1 and 255."""
    hits = counts(codes)
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = hits[1:CODES - 1]
    mean = sum(inner) / len(inner)
    if mean < MINIMUM_HITS:
        raise ValueError(f"too few hits a code ({mean:.1f}, at least {MINIMUM_HITS})")
    dnl = [count / mean - 1 for count in inner]
    inl = [0.0]
    for step in dnl:
        inl.append(inl[-1] + step)
    return dnl, inl


def figures(codes):
    dnl, inl = dnl_inl(codes)
    dnl_index, dnl_worst = worst(dnl)
    inl_index, inl_worst = worst(inl)
    return {"dnl_lsb": dnl_worst, "dnl_code": dnl_index + 1, "inl_lsb": inl_worst, "inl_transition": inl_index + 1,
            "missing_codes": sum(1 for step in dnl if step <= -1)}
