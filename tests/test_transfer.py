import pytest

from ambsar import LSB
from ambsar.transfer import code_errors, find_transition, gain_error_lsb, ideal_code, worst_code_error


def test_ideal_code_is_floor():
    assert ideal_code(0.5 * LSB) == 0
    assert ideal_code(136.5 * LSB) == 136
    assert ideal_code(255.5 * LSB) == 255
    assert ideal_code(300 * LSB) == 255
    assert ideal_code(-1e-9) == 0


def test_code_errors_keep_their_sign():
    inputs = [17.5 * LSB, 136.5 * LSB]
    assert code_errors(inputs, [18, 134]) == [1, -2]
    assert worst_code_error(inputs, [18, 134]) == 2
    assert worst_code_error(inputs[::-1], [134, 18]) == 2


def test_a_factor_of_two_in_the_lsb_is_caught():
    inputs = [(17 * i + 0.5) * LSB for i in range(16)]
    codes = [min(255, 2 * ideal_code(current)) for current in inputs]
    assert worst_code_error(inputs, codes) > 100


@pytest.mark.parametrize("codes", [[1, 2], [1, 2, 3, 4], [1.5, 2, 3], [256, 1, 2], [-1, 1, 2], ["x", 1, 2],
                                   [True, 1, 2]])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        code_errors([LSB, 2 * LSB, 3 * LSB], codes)


def test_gain_error_of_known_transitions():
    assert gain_error_lsb(51.0e-6) == pytest.approx(0)
    assert gain_error_lsb(51.3e-6) == pytest.approx(1.5)
    assert gain_error_lsb(50.6e-6) == pytest.approx(2.0)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -51e-6])
def test_garbled_transition_fails(value):
    with pytest.raises(ValueError):
        gain_error_lsb(value)


def counting(truth):
    """A threshold at truth, and the list of currents it was asked about."""
    calls = []

    def reaches(current):
        calls.append(current)
        return current >= truth

    return reaches, calls


@pytest.mark.parametrize("truth", [50.93e-6, 51.27e-6])
def test_transition_search_finds_a_known_threshold(truth):
    reaches, calls = counting(truth)
    found = find_transition(reaches, 50.0e-6, 52.0e-6, 10)
    assert found == pytest.approx(truth, abs=2.0e-6 / 2 ** 10)
    assert len(calls) == 10


def checked_bisection(reaches, low, high, steps):
    if reaches(low) or not reaches(high):
        raise ValueError("outside")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if reaches(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


@pytest.mark.parametrize("truth", [50.0001e-6, 50.01e-6, 50.5e-6, 51.0e-6, 51.77e-6, 51.99e-6, 51.9999e-6])
def test_transition_search_matches_a_search_that_checks_both_ends_first(truth):
    reaches, calls = counting(truth)
    found = find_transition(reaches, 50.0e-6, 52.0e-6, 7)
    assert found == checked_bisection(lambda current: current >= truth, 50.0e-6, 52.0e-6, 7)
    # an end is tried only when the transition lies in the end cell on its side
    in_end_cell = truth < 50.0e-6 + 2.0e-6 / 2 ** 7 or truth >= 52.0e-6 - 2.0e-6 / 2 ** 7
    assert len(calls) == (8 if in_end_cell else 7)


def test_transition_outside_the_bracket_fails():
    with pytest.raises(ValueError):
        find_transition(lambda current: current >= 53e-6, 50e-6, 52e-6, 8)
    with pytest.raises(ValueError):
        find_transition(lambda current: current >= 49e-6, 50e-6, 52e-6, 8)
    with pytest.raises(ValueError):
        find_transition(lambda current: True, 52e-6, 50e-6, 8)
    with pytest.raises(ValueError):
        find_transition(lambda current: current >= 53e-6, 50e-6, 52e-6, 0)
    with pytest.raises(ValueError):
        find_transition(lambda current: current >= 50e-6, 50e-6, 52e-6, 8)
