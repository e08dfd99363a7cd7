import pytest

from ambsar import LSB
from ambsar.linearity import dnl_inl, levels_from_bits, worst


def binary_bits():
    return [LSB * 2 ** x for x in range(8)]


def test_ideal_bits_give_ideal_levels():
    levels = levels_from_bits(binary_bits())
    assert levels[0] == 0
    assert levels[1] == pytest.approx(LSB)
    assert levels[255] == pytest.approx(255 * LSB)
    dnl, inl = dnl_inl(levels)
    assert max(abs(value) for value in dnl) < 1e-12
    assert max(abs(value) for value in inl) < 1e-12


def test_msb_half_lsb_low_gives_known_dnl():
    bits = binary_bits()
    bits[7] -= 0.5 * LSB
    dnl, inl = dnl_inl(levels_from_bits(bits))
    endpoint_lsb = (255 * LSB - 0.5 * LSB) / 255
    expected = (LSB - 0.5 * LSB) / endpoint_lsb - 1
    index, value = worst(dnl)
    assert index == 127
    assert dnl[127] == pytest.approx(expected, abs=1e-9)
    assert value == pytest.approx(0.5, abs=0.01)
    assert dnl[127] < 0


def test_msb_high_gives_positive_dnl_of_same_size():
    bits = binary_bits()
    bits[7] += 0.5 * LSB
    dnl, _ = dnl_inl(levels_from_bits(bits))
    assert dnl[127] == pytest.approx(0.5, abs=0.01)
    assert dnl[127] > 0


def test_gain_error_alone_gives_no_dnl():
    bits = [1.03 * value for value in binary_bits()]
    dnl, inl = dnl_inl(levels_from_bits(bits))
    assert max(abs(value) for value in dnl) < 1e-9
    assert max(abs(value) for value in inl) < 1e-9


def test_inl_of_a_bowed_ramp():
    levels = [k * LSB + 1.0 * LSB * (k * (255 - k)) / (127.5 ** 2) for k in range(256)]
    _, inl = dnl_inl(levels)
    index, value = worst(inl)
    assert index in (127, 128)
    assert value == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("values, index", [([0.1, -0.7, 0.3], 1), ([0.3, 0.7, -0.1], 1), ([-0.9, 0.2], 0),
                                           ([0.2, -0.9], 1)])
def test_worst_in_both_orders(values, index):
    assert worst(values) == (index, pytest.approx(abs(values[index])))


def test_worst_on_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


@pytest.mark.parametrize("bits", [[LSB] * 7, [LSB] * 9, [LSB] * 7 + [float("nan")]])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        levels_from_bits(bits)


@pytest.mark.parametrize("levels", [[0.0] * 255, [0.0] * 256, list(range(255, -1, -1)),
                                    [0.0] * 255 + [float("inf")]])
def test_garbled_levels_fail(levels):
    with pytest.raises(ValueError):
        dnl_inl(levels)


def test_text_in_the_levels_fails():
    with pytest.raises(ValueError):
        dnl_inl(["0.0"] * 255 + ["garbled"])
