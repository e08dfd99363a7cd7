import pytest

from ambsar import LSB
from ambsar.decision import flip_point
from ambsar.ngspice import SimulationError


class Comparator:
    """Decides 1 above a threshold current, with an undecided band of the given width about it."""

    def __init__(self, threshold, band=0.0):
        self.threshold = threshold
        self.band = band
        self.trials = []

    def decide(self, current, codes):
        self.trials.append(current)
        if abs(current - self.threshold) < self.band / 2:
            return None
        return 1 if current > self.threshold else 0


@pytest.mark.parametrize("offset_lsb", [-1.3, -0.25, 0.0, 0.4, 2.9])
def test_flip_point_found_within_the_last_step(offset_lsb):
    threshold = (127 + 0.5 + offset_lsb) * LSB
    found = flip_point(Comparator(threshold), 127, 8)
    assert abs(found - threshold) <= 8 * LSB / 2 ** 9


def test_an_undecided_middle_is_taken_as_the_flip_point():
    threshold = 127.5 * LSB + 0.3 * LSB
    comparator = Comparator(threshold, band=0.05 * LSB)
    found = flip_point(comparator, 127, 8)
    assert abs(found - threshold) < 0.025 * LSB
    assert found == comparator.trials[-1]


@pytest.mark.parametrize("threshold", [127.5 * LSB - 5 * LSB, 127.5 * LSB + 5 * LSB])
def test_a_flip_point_outside_the_span_fails(threshold):
    with pytest.raises(SimulationError):
        flip_point(Comparator(threshold), 127, 8)


def test_an_undecided_end_of_the_span_fails():
    with pytest.raises(SimulationError):
        flip_point(Comparator(127.5 * LSB - 4 * LSB, band=0.1 * LSB), 127, 8)


def checked_flip_point(comparator, code, steps, span=4 * LSB):
    low = (code + 0.5) * LSB - span
    high = (code + 0.5) * LSB + span
    if comparator.decide(low, [code]) != 0 or comparator.decide(high, [code]) != 1:
        raise SimulationError("outside")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        answer = comparator.decide(middle, [code])
        if answer is None:
            return middle
        if answer:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


@pytest.mark.parametrize("offset_lsb", [-3.999, -3.99, -1.3, 0.0, 0.4, 3.99, 3.999])
def test_flip_point_matches_a_search_that_tries_both_ends_first(offset_lsb):
    threshold = (127 + 0.5 + offset_lsb) * LSB
    comparator = Comparator(threshold)
    found = flip_point(comparator, 127, 8)
    assert found == checked_flip_point(Comparator(threshold), 127, 8)
    # an end is tried only when the flip point lies in the end cell on its side
    assert len(comparator.trials) == (9 if abs(offset_lsb) > 4 - 8 / 2 ** 8 else 8)
