import pytest

from ambsar import T255_IDEAL
from ambsar.trim import NOMINAL, STEP, nearer, search, trim


def converter(offset_words):
    """A converter whose T255 crosses 51.0 uA offset_words trim steps above nominal, rising with the word."""
    def t255(word):
        return T255_IDEAL * (1 + (word - NOMINAL - offset_words) * STEP)

    def is_low(word):
        return t255(word) <= T255_IDEAL

    def upper_within_half_step(word):
        return t255(word) <= T255_IDEAL * (1 + 0.5 * STEP)

    return t255, is_low, upper_within_half_step


def best_word(t255):
    return min(range(32), key=lambda word: (abs(t255(word) - T255_IDEAL), word))


@pytest.mark.parametrize("offset", [3.3, 3.7, -5.2, -5.8, 0.49, 0.51, -15.6, 14.2])
def test_trim_keeps_the_nearer_word(offset):
    t255, is_low, upper = converter(offset)
    word, tried = trim(is_low, upper)
    assert word == best_word(t255)
    assert abs(t255(word) - T255_IDEAL) <= 0.5 * STEP * T255_IDEAL * 1.0001
    assert tried[0] == NOMINAL
    assert len(tried) == 5


def test_the_review_case_picks_the_upper_word():
    # T255(19) 0.7 LSB low and T255(20) 0.3 LSB high: the nearer is 20, not the last word tried
    t255, is_low, upper = converter(19.7 - NOMINAL)
    word, tried = trim(is_low, upper)
    assert tried == [16, 24, 20, 18, 19]
    assert word == 20


def test_the_mirror_case_keeps_the_lower_word():
    t255, is_low, upper = converter(19.3 - NOMINAL)
    word, _ = trim(is_low, upper)
    assert word == 19


def test_gain_too_high_even_at_word_zero():
    t255, is_low, upper = converter(-20)
    assert search(is_low)[0] == 0
    assert trim(is_low, upper)[0] == 0


def test_gain_too_low_even_at_word_31():
    t255, is_low, upper = converter(20)
    assert search(is_low)[0] == 31
    assert trim(is_low, upper)[0] == 31


def test_upper_end_is_clipped_without_a_probe():
    def probe(word):
        raise AssertionError("no word 32")

    assert nearer(31, probe) == 31


def test_a_swapped_sense_is_caught():
    t255, is_low, upper = converter(4.4)
    word, _ = trim(lambda w: not is_low(w), lambda w: not upper(w))
    assert word != best_word(t255)


def test_word_count_must_be_a_power_of_two():
    with pytest.raises(ValueError):
        search(lambda word: True, words=30)
