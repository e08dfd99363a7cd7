import pytest

from ambsar.histogram import dnl_inl, figures, ramp_inputs

PER_CODE = 32


def converter(transitions):
    def convert(value):
        return sum(1 for t in transitions if value >= t)
    return convert


def ramp_codes(transitions, per_code=PER_CODE):
    convert = converter(transitions)
    inputs = ramp_inputs(258 * per_code, -1.0, 257.0 - 1.0 / per_code)
    return [convert(value) for value in inputs]


IDEAL = [float(k) for k in range(1, 256)]


def test_ideal_ramp_has_no_dnl():
    dnl, inl = dnl_inl(ramp_codes(IDEAL))
    assert max(abs(d) for d in dnl) == pytest.approx(0, abs=1e-9)
    assert max(abs(i) for i in inl) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_a_moved_transition_gives_its_dnl_and_inl_in_either_direction(shift):
    transitions = list(IDEAL)
    transitions[100] += shift
    result = figures(ramp_codes(transitions))
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=0.05)
    assert result["dnl_code"] in (100, 101)
    assert result["inl_lsb"] == pytest.approx(0.5, abs=0.05)
    assert result["inl_transition"] == 101


def test_a_missing_code_is_counted():
    transitions = list(IDEAL)
    transitions[100] = transitions[101]
    result = figures(ramp_codes(transitions))
    assert result["missing_codes"] == 1
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.05)


def test_gain_error_does_not_show_as_dnl():
    dnl, _ = dnl_inl(ramp_codes([0.98 * t for t in IDEAL]))
    assert max(abs(d) for d in dnl) < 0.05


def test_a_short_ramp_fails():
    with pytest.raises(ValueError, match="too few"):
        dnl_inl(ramp_codes(IDEAL, per_code=4))


def test_a_ramp_short_of_an_end_fails():
    codes = [code for code in ramp_codes(IDEAL) if code < 255]
    with pytest.raises(ValueError, match="both end"):
        dnl_inl(codes)


@pytest.mark.parametrize("bad", [256, -1, 2.0, "3", True])
def test_garbled_codes_fail(bad):
    codes = ramp_codes(IDEAL)
    codes[10] = bad
    with pytest.raises(ValueError):
        dnl_inl(codes)


def test_a_bad_ramp_plan_fails():
    with pytest.raises(ValueError):
        ramp_inputs(1, 0.0, 1.0)
    with pytest.raises(ValueError):
        ramp_inputs(10, 1.0, 1.0)
