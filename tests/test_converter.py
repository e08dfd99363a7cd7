import re

import pytest

from ambsar.converter import FRAME, Converter


class Recorder:
    def __init__(self):
        self.commands = []

    def command(self, text, check=True):
        self.commands.append(text)
        return ""

    def run_to(self, time):
        self.commands.append(f"run_to {time:.9e}")


def paused_converter(fclk, frame):
    converter = Converter.__new__(Converter)
    converter.period = 1 / fclk
    converter.vddd = 1.8
    converter.stop = 1e-3
    converter.frame = frame
    converter.reset_points = [(0.0, 1.0)]
    converter.session = Recorder()
    return converter


@pytest.mark.parametrize("fclk", [4e6, 8e6])
def test_the_clock_stops_only_while_the_register_is_held_in_reset(fclk):
    converter = paused_converter(fclk, 3)
    start = converter.frame
    frames = converter.settle_frames()
    converter.settle()
    fall, rise = converter.reset_points[-4][0], converter.reset_points[-2][0]
    stop = float(next(c for c in converter.session.commands if c.startswith("run_to")).split()[1])
    pulse = next(c for c in converter.session.commands if c.startswith("alter @vclk[pulse]"))
    values = [float(v) for v in re.search(r"= \[(.*)\]", pulse).group(1).split()]
    resume = values[2]
    # the clock is stopped after reset falls and after its own falling edge, so it stops low
    last_fall = converter.edge(FRAME * start - 1) + converter.period / 2 + 0.5e-9
    assert fall < stop and last_fall < stop
    # it runs again, at a rising edge of the original clock, two edges before reset rises
    assert resume == pytest.approx(converter.edge(FRAME * (start + frames) - 2), rel=1e-9)
    assert resume + converter.period < rise < resume + 2 * converter.period
    assert values[5] == pytest.approx(converter.period / 2 - 0.5e-9) and values[6] == pytest.approx(converter.period)
    assert converter.frame == start + frames
