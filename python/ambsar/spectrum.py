"""SNDR, ENOB and spectrum of a coherent sine record of codes."""
import cmath
import math

from . import CODES

MINIMUM_POINTS = 256
# bins either side of the signal that a leaking, non-coherent tone fills first
NEIGHBOURS = 3
# the neighbours' mean power against the mean bin of noise and distortion: a coherent record holds them
# about level, a tone off its bin by a thousandth of a bin puts them far above
LEAKAGE_RATIO = 10.0
HARMONICS = 9


def read_codes(text):
    """One code a line; a blank line, a word that is no code, or a code out of range fails."""
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.strip()
        if not word.isdigit() or int(word) >= CODES:
            raise ValueError(f"line {number}: not a code: {line!r}")
        codes.append(int(word))
    if not codes:
        raise ValueError("no codes")
    return codes


def sine_record(points, cycles, amplitude, centre, phase=0.5):
    """Input currents of a coherent sine: cycles whole periods in points samples."""
    _check_plan(points, cycles)
    return [centre + amplitude * math.sin(2 * math.pi * cycles * n / points + phase) for n in range(points)]


def coherent_cycles(points, near=0.249):
    """An odd count of cycles near the given share of points that makes a coherent plan."""
    cycles = int(points * near) | 1
    while cycles > 1:
        try:
            _check_plan(points, cycles)
            return cycles
        except ValueError:
            cycles -= 2
    raise ValueError(f"no coherent plan in {points} points")


def alias(bin_index, points):
    """Bin of a frequency of bin_index after sampling, folded into 0..points/2."""
    folded = bin_index % points
    return min(folded, points - folded)


def _check_plan(points, cycles):
    if isinstance(points, bool) or int(points) != points or isinstance(cycles, bool) or int(cycles) != cycles:
        raise ValueError(f"points and cycles must be whole numbers: {points}, {cycles}")
    if points < MINIMUM_POINTS:
        raise ValueError(f"a record of {points} points is too short (at least {MINIMUM_POINTS})")
    if not 0 < cycles < points // 2 - NEIGHBOURS:
        raise ValueError(f"{cycles} cycles in {points} points is no tone below half the sample rate")
    if math.gcd(int(points), int(cycles)) != 1:
        raise ValueError(f"{cycles} cycles in {points} points repeat the same samples: they share a factor")
    for order in range(2, HARMONICS + 1):
        if abs(alias(order * cycles, points) - cycles) <= NEIGHBOURS:
            raise ValueError(f"harmonic {order} of {cycles} cycles falls beside the signal")


def _codes(codes):
    values = list(codes)
    for code in values:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"not a code: {code!r}")
    return values


def _bin_power(values, index):
    """One-sided power of one DFT bin, as the mean square of that tone."""
    points = len(values)
    step = -2j * math.pi * index / points
    total = sum(value * cmath.exp(step * n) for n, value in enumerate(values))
    return 2 * abs(total) ** 2 / points ** 2


def tone(codes, cycles):
    """Signal power, and noise plus distortion power (everything but DC and the signal bin), in LSB^2."""
    values = _codes(codes)
    points = len(values)
    _check_plan(points, cycles)
    mean = sum(values) / points
    centred = [value - mean for value in values]
    total = sum(value * value for value in centred) / points
    signal = _bin_power(centred, cycles)
    rest = total - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record holds no signal, or nothing but it")
    neighbours = [_bin_power(centred, cycles + k) for k in range(-NEIGHBOURS, NEIGHBOURS + 1) if k]
    bins = points // 2 - 1
    if sum(neighbours) / len(neighbours) > LEAKAGE_RATIO * rest / bins:
        raise ValueError(f"the record is not coherent: the signal leaks into the bins beside bin {cycles}")
    return signal, rest


def sndr_db(codes, cycles):
    signal, rest = tone(codes, cycles)
    return 10 * math.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def _fft(values):
    points = len(values)
    if points & (points - 1):
        raise ValueError(f"the spectrum needs a power of two points, not {points}")
    data = [complex(v) for v in values]
    j = 0
    for i in range(1, points):
        bit = points >> 1
        while j & bit:
            j ^= bit
            bit >>= 1
        j |= bit
        if i < j:
            data[i], data[j] = data[j], data[i]
    size = 2
    while size <= points:
        turn = cmath.exp(-2j * math.pi / size)
        for start in range(0, points, size):
            factor = 1
            for k in range(size // 2):
                top = data[start + k]
                bottom = data[start + k + size // 2] * factor
                data[start + k] = top + bottom
                data[start + k + size // 2] = top - bottom
                factor *= turn
        size *= 2
    return data


def power_spectrum(codes):
    """One-sided power of every bin 0..points/2 in LSB^2 (the mean square of each tone; bin 0 is the DC's
    square)."""
    values = _codes(codes)
    points = len(values)
    data = _fft(values)
    powers = [abs(data[0]) ** 2 / points ** 2]
    powers += [2 * abs(data[k]) ** 2 / points ** 2 for k in range(1, points // 2)]
    powers.append(abs(data[points // 2]) ** 2 / points ** 2)
    return powers


def sfdr_db(codes, cycles):
    """Signal against the largest other bin above DC."""
    values = _codes(codes)
    _check_plan(len(values), cycles)
    powers = power_spectrum(values)
    spur = max(power for k, power in enumerate(powers) if k not in (0, cycles))
    if spur <= 0:
        raise ValueError("the record has no spur to measure")
    return 10 * math.log10(powers[cycles] / spur)
