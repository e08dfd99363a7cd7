"""Writes a synthetic 4096-point record of 8-bit codes, one a line: a coherent sine of 1021 cycles at -0.5 dBFS
with 0.3 LSB rms of seeded Gaussian noise. It stands in for the model bench's codes file and is no measurement.

    python3 tests/cases/spectrum/coherent_sine.py OUTPUT
"""
import math
import random
import sys

POINTS = 4096
CYCLES = 1021
AMPLITUDE = 128 * 10 ** (-0.5 / 20)


def codes(seed=1):
    noise = random.Random(seed)
    return [min(255, max(0, math.floor(128 + AMPLITUDE * math.sin(2 * math.pi * CYCLES * n / POINTS)
                                        + noise.gauss(0, 0.3))))
            for n in range(POINTS)]


if __name__ == "__main__":
    with open(sys.argv[1], "w") as file:
        file.write("\n".join(str(code) for code in codes()) + "\n")
