import pytest

from ambsar import LSB, T255_IDEAL
from ambsar.bench import SEARCH_SPAN, UNTRIMMED_SPAN, UNTRIMMED_STEPS, t255
from ambsar.trim import NOMINAL, STEP, WORDS


class Ideal:
    """A converter whose 255th transition lies at a set current."""

    def __init__(self, transition):
        self.transition = transition
        self.words = []

    def use_word(self, word):
        self.words.append(word)

    def convert(self, current):
        return 255 if current >= self.transition else 254


def test_the_untrimmed_search_spans_the_trims_reach():
    for word in (0, WORDS - 1):
        shift = abs((word - NOMINAL) * STEP * T255_IDEAL)
        assert shift < UNTRIMMED_SPAN


@pytest.mark.parametrize("offset_lsb", [-10.3, 12.6])
def test_a_transition_far_from_the_ideal_is_found_before_trim(offset_lsb):
    transition = T255_IDEAL + offset_lsb * LSB
    converter = Ideal(transition)
    found = t255(converter, NOMINAL, UNTRIMMED_SPAN, UNTRIMMED_STEPS)
    assert converter.words == [NOMINAL]
    assert found == pytest.approx(transition, abs=0.04 * LSB)


def test_the_trimmed_search_refuses_a_transition_outside_its_bracket():
    with pytest.raises(ValueError, match="below"):
        t255(Ideal(T255_IDEAL - SEARCH_SPAN - LSB), NOMINAL)
    with pytest.raises(ValueError, match="above"):
        t255(Ideal(T255_IDEAL + SEARCH_SPAN + LSB), NOMINAL)
