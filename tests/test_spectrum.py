import math

import pytest

from ambsar.spectrum import enob, power_spectrum, read_codes, sfdr_db, sine_record, sndr_db

POINTS = 4096
CYCLES = 1021
FULL = 127.999


def quantise(values):
    return [min(255, max(0, math.floor(value))) for value in values]


def ideal(amplitude=FULL, cycles=CYCLES, points=POINTS):
    return quantise(sine_record(points, cycles, amplitude, 128.0))


def known_sndr(amplitude):
    return 10 * math.log10(amplitude ** 2 / 2 / (1 / 12))


@pytest.mark.parametrize("cycles", [CYCLES, 127])
def test_ideal_quantiser_gives_its_known_sndr(cycles):
    assert sndr_db(ideal(cycles=cycles), cycles) == pytest.approx(known_sndr(FULL), abs=0.1)


def test_a_signal_6_db_lower_loses_6_db():
    drop = sndr_db(ideal(), CYCLES) - sndr_db(ideal(FULL / 2), CYCLES)
    assert drop == pytest.approx(20 * math.log10(2), abs=0.2)


def test_a_stuck_lsb_loses_a_bit():
    codes = [code & ~1 for code in ideal()]
    drop = sndr_db(ideal(), CYCLES) - sndr_db(codes, CYCLES)
    assert drop == pytest.approx(6.02, abs=0.2)


def test_a_stuck_msb_loses_far_more():
    codes = [code & 0x7f for code in ideal()]
    assert sndr_db(codes, CYCLES) < 10


def test_enob_of_known_sndr():
    assert enob(49.92) == pytest.approx(8.0, abs=0.001)
    assert enob(43.9) == pytest.approx(7.0, abs=0.001)


@pytest.mark.parametrize("points, cycles", [(128, 3), (POINTS, 1024), (POINTS, 2047), (POINTS, 0), (POINTS, 2.5)])
def test_a_bad_plan_fails(points, cycles):
    with pytest.raises(ValueError):
        sndr_db([0] * int(points), cycles)


def test_a_short_record_fails():
    with pytest.raises(ValueError, match="too short"):
        sndr_db(ideal(points=128, cycles=5), 5)


@pytest.mark.parametrize("offset", [0.3, 0.003, -0.001])
def test_a_record_that_is_not_coherent_fails(offset):
    values = [128 + FULL * math.sin(2 * math.pi * (CYCLES + offset) * n / POINTS + 0.5) for n in range(POINTS)]
    with pytest.raises(ValueError, match="not coherent"):
        sndr_db(quantise(values), CYCLES)


def test_a_record_at_another_bin_fails():
    with pytest.raises(ValueError):
        sndr_db(ideal(cycles=1019), CYCLES)


@pytest.mark.parametrize("bad", [256, -1, 1.5, "7", True, None])
def test_garbled_codes_fail(bad):
    codes = ideal()
    codes[100] = bad
    with pytest.raises(ValueError):
        sndr_db(codes, CYCLES)


@pytest.mark.parametrize("text", ["", "12\n\n13\n", "12\nx\n", "12\n256\n", "12\n-3\n", "1.5\n"])
def test_garbled_code_files_fail(text):
    with pytest.raises(ValueError):
        read_codes(text)


def test_code_file_reads():
    assert read_codes("0\n255\n17\n") == [0, 255, 17]


def spurred(third, fifth):
    values = [128 + 100 * math.sin(2 * math.pi * CYCLES * n / POINTS)
              + third * math.sin(2 * math.pi * 3 * CYCLES * n / POINTS)
              + fifth * math.sin(2 * math.pi * 5 * CYCLES * n / POINTS) for n in range(POINTS)]
    return [int(round(value)) for value in values]


@pytest.mark.parametrize("third, fifth", [(1.0, 0.25), (0.25, 1.0)])
def test_sfdr_takes_the_larger_spur_in_either_order(third, fifth):
    assert sfdr_db(spurred(third, fifth), CYCLES) == pytest.approx(40.0, abs=0.5)


def test_spectrum_holds_the_signal_power():
    powers = power_spectrum(ideal())
    assert len(powers) == POINTS // 2 + 1
    assert powers[CYCLES] == pytest.approx(FULL ** 2 / 2, rel=0.001)


def test_spectrum_of_a_length_not_a_power_of_two_fails():
    with pytest.raises(ValueError):
        power_spectrum([1] * 1000)
