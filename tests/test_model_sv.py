import pytest

from ambsar import LSB
from ambsar.icarus import Model, ModelError

MIDDLES = [(k + 0.5) * LSB for k in range(256)]


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("ideal"), {})


def test_ideal_model_converts_every_code(ideal):
    assert ideal.convert(MIDDLES) == list(range(256))


def test_ideal_model_clips_both_ends(ideal):
    assert ideal.convert([-5 * LSB, 300 * LSB]) == [0, 255]


@pytest.mark.parametrize("offset, shift", [(1.0, 1), (-1.0, -1)])
def test_an_offset_moves_every_code_its_own_way(tmp_path, offset, shift):
    model = Model(tmp_path, {"th_offset": offset * LSB})
    inputs = [(k + 0.5) * LSB for k in range(10, 20)]
    assert model.convert(inputs) == [k + shift for k in range(10, 20)]


def test_a_weak_msb_loses_code_127(tmp_path):
    model = Model(tmp_path, {"i_b7": 127 * LSB})
    assert model.convert([126.5 * LSB, 127.5 * LSB]) == [126, 128]


def test_a_higher_trim_word_raises_the_dac(tmp_path):
    # word 20 against bits measured at 16: 1.5 % more current, so 200 LSB reads about 3 LSB low
    model = Model(tmp_path, {}, word=20)
    assert model.convert([200.5 * LSB]) == [197]


def test_an_undecided_comparison_keeps_the_last_decision(tmp_path):
    # a decision time longer than the half clock: no comparison resolves, and cmp stays at its start
    model = Model(tmp_path, {"cmp_delay_one": 200e-9, "cmp_delay_zero": 200e-9})
    assert model.convert([200.5 * LSB, 50.5 * LSB]) == [0, 0]


@pytest.mark.parametrize("charge, code", [(0.0, 101), (2e-14, 102)])
def test_a_lost_comparison_keeps_the_one_before(tmp_path, charge, code):
    # at 101.5 LSB the trials 100 and 103 are 1.5 LSB off and decide in 117 ns; trial 102 is 0.5 LSB off,
    # needs 250 ns with the charge, and keeps trial 100's 1
    model = Model(tmp_path, {"cmp_delay_one": 50e-9, "cmp_charge_one": charge,
                             "cmp_delay_zero": 50e-9, "cmp_charge_zero": charge})
    assert model.convert([101.5 * LSB]) == [code]


def test_noise_is_seeded(tmp_path):
    for name in "abc":
        (tmp_path / name).mkdir()
    first = Model(tmp_path / "a", {"noise_rms": LSB}, seed=5)
    second = Model(tmp_path / "b", {"noise_rms": LSB}, seed=5)
    other = Model(tmp_path / "c", {"noise_rms": LSB}, seed=6)
    inputs = [100.5 * LSB] * 64
    codes = first.convert(inputs)
    assert codes == second.convert(inputs)
    assert codes != other.convert(inputs)
    assert 0.3 < sum((c - 100) ** 2 for c in codes) / len(codes) < 3


@pytest.mark.parametrize("parameters", [{"gain": 1.0}, {"th_gain": float("nan")}])
def test_a_garbled_parameter_fails(tmp_path, parameters):
    with pytest.raises(ModelError):
        Model(tmp_path, parameters)


def test_a_bad_trim_word_fails(tmp_path):
    with pytest.raises(ModelError):
        Model(tmp_path, {}, word=32)


def test_no_inputs_fails(ideal):
    with pytest.raises(ModelError):
        ideal.convert([])
