import pathlib

import pytest

from ambsar import LSB
from ambsar.model import model_parameters
from ambsar.ngspice import SimulationError
from ambsar.parameters import (Core, check_temperatures, dac_deck, fit_decision_time, fit_transfer, threshold_from,
                               trials_for)

CASES = pathlib.Path(__file__).parent / "cases"


def test_transfer_fit_recovers_a_known_quadratic():
    inputs = [x * LSB for x in (0.5, 85.5, 170.5, 255.5, 128.5)]
    helds = [0.36 * LSB + 1.002 * i + 3.0 * i * i for i in inputs]
    offset, gain, square, residual = fit_transfer(inputs, helds)
    assert offset == pytest.approx(0.36 * LSB, rel=1e-6)
    assert gain == pytest.approx(1.002, rel=1e-9)
    assert square == pytest.approx(3.0, rel=1e-6)
    assert residual < 1e-15


def test_transfer_fit_keeps_the_offset_sign():
    inputs = [x * LSB for x in (0.5, 100.5, 200.5)]
    offset, _, _, _ = fit_transfer(inputs, [i - 0.4 * LSB for i in inputs])
    assert offset == pytest.approx(-0.4 * LSB, rel=1e-6)


@pytest.mark.parametrize("inputs, helds", [([1e-6, 2e-6], [1e-6, 2e-6]), ([1e-6, 2e-6, 3e-6], [1e-6, 2e-6])])
def test_transfer_fit_with_too_few_points_fails(inputs, helds):
    with pytest.raises(ValueError):
        fit_transfer(inputs, helds)


def test_decision_time_fit_recovers_delay_and_charge():
    overdrives = [0.5 * LSB, 0.1 * LSB, 0.03 * LSB, 0.01 * LSB]
    times = [40e-9 + 2e-17 / o for o in overdrives]
    delay, charge = fit_decision_time(overdrives, times)
    assert delay == pytest.approx(40e-9, rel=1e-6)
    assert charge == pytest.approx(2e-17, rel=1e-6)


def test_decision_time_fit_takes_magnitudes_and_skips_unresolved():
    overdrives = [-0.5 * LSB, -0.1 * LSB, -0.001 * LSB]
    times = [40e-9 + 2e-17 / abs(o) for o in overdrives[:2]] + [None]
    assert fit_decision_time(overdrives, times) == pytest.approx((40e-9, 2e-17), rel=1e-6)


def test_decision_time_that_falls_with_overdrive_has_no_charge():
    delay, charge = fit_decision_time([0.5 * LSB, 0.01 * LSB], [50e-9, 40e-9])
    assert charge == 0
    assert delay == pytest.approx(45e-9)


def test_decision_time_fit_needs_two_resolved_decisions():
    with pytest.raises(ValueError):
        fit_decision_time([0.5 * LSB, 0.1 * LSB], [40e-9, None])


@pytest.mark.parametrize("pairs", [[(-2e-9, 0), (1e-9, 1), (5e-9, 1)], [(5e-9, 1), (1e-9, 1), (-2e-9, 0)]])
def test_threshold_lies_between_the_nearest_opposite_decisions_in_any_order(pairs):
    assert threshold_from(pairs) == pytest.approx(-0.5e-9)


def test_threshold_not_bracketed_fails():
    with pytest.raises(ValueError):
        threshold_from([(1e-9, 1), (2e-9, 1)])


DAC = {f"i_b{x}": 2 ** x * LSB for x in range(8)}
DAC.update({"i_zero": 0.0, "trim_word": 18, "i_fs": 255 * LSB, "i_fs_word": 255 * LSB * 0.99, "dac_noise": 3e-8})
CORE = {"th_gain": 1.0, "th_offset": 0.3 * LSB, "th_square": 0.0, "th_droop": 0.0, "cmp_threshold": 0.0,
        "cmp_delay_one": 40e-9, "cmp_charge_one": 0.0, "cmp_delay_zero": 40e-9, "cmp_charge_zero": 0.0,
        "th_noise": 4e-8}


def test_model_parameters_add_the_noises_in_power():
    values = model_parameters(DAC, CORE)
    assert values["noise_rms"] == pytest.approx(5e-8)
    assert values["trim_word"] == 18
    assert values["i_b7"] == pytest.approx(128 * LSB)


def test_model_parameters_at_another_word_scale_the_bits():
    values = model_parameters(DAC, CORE, word=20)
    assert values["trim_word"] == 20
    assert values["i_b7"] == pytest.approx(128 * LSB * 0.99)


@pytest.mark.parametrize("lsb, trials", [(0.5, [128, 64, 32, 16, 8, 4, 2, 1]),
                                         (255.5, [128, 192, 224, 240, 248, 252, 254, 255]),
                                         (170.5, [128, 192, 160, 176, 168, 172, 170, 171])])
def test_trials_follow_an_ideal_register(lsb, trials):
    assert trials_for(lsb * LSB) == trials


# the dac deck of the model bench at slow, draw 1: one op at the corner, the search's four at 27 C, then the
# measurements at -40 C
SLOW = (CASES / "model_dac_slow.log").read_text()
AT_27 = "TEMP = 27.000000"
AT_SLOW = "TEMP = -40.000000"


def test_dac_deck_searched_at_27_and_measured_at_the_corner_passes():
    check_temperatures(SLOW, -40.0)


def test_dac_deck_at_27_throughout_passes_at_a_row_at_27():
    check_temperatures(SLOW.replace(AT_SLOW, AT_27), 27.0)


def test_dac_deck_searched_at_the_corner_fails():
    with pytest.raises(SimulationError, match="searched"):
        check_temperatures(SLOW.replace(AT_27, AT_SLOW), -40.0)


def test_dac_deck_left_at_27_fails():
    first, rest = SLOW.split("\n", 1)
    with pytest.raises(SimulationError, match="measured"):
        check_temperatures(first + "\n" + rest.replace(AT_SLOW, AT_27), -40.0)


def test_dac_deck_at_another_temperature_fails():
    with pytest.raises(SimulationError, match="ran at"):
        check_temperatures(SLOW, 85.0)


def test_dac_deck_with_no_analysis_fails():
    with pytest.raises(SimulationError, match="no analysis"):
        check_temperatures("trim_word = 16\n", -40.0)


def test_dac_deck_searches_at_the_trim_point_and_measures_after_a_reset(tmp_path):
    env = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "fclk": 4e6}
    lines = dac_deck(env).splitlines()
    search = lines.index("option temp=27")
    assert lines[search + 1:search + 5] == ["let vd = 1.8", "alter vdda dc = vd", "let vl = 1.8", "alter vddd dc = vl"]
    back = lines.index("reset")
    assert search < back < lines.index("let vd = vrow") < lines.index("ac lin 1 1meg 1meg")
    row = lines.index("let vd = vrow")
    assert lines[row + 1:row + 4] == ["alter vdda dc = vd", "let vl = vrowl", "alter vddd dc = vl"]
    assert lines.count("reset") == 1 and lines.count("option temp=27") == 1


class Recorder:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def core_with_recorder():
    machine = Core.__new__(Core)
    machine.period = 250e-9
    machine.stop = 20e-6
    machine.dac_points = [(0.0, 0.0)]
    machine.session = Recorder()
    return machine


def test_dac_decisions_sent_at_once_leave_the_waveform_of_one_alter_each():
    one_each, at_once = core_with_recorder(), core_with_recorder()
    for decision in range(1, 9):
        one_each.set_dac(0, decision, decision * LSB)
        at_once.set_dac(0, decision, decision * LSB, send=False)
    at_once.send_dac()
    assert len(at_once.session.commands) == 2
    assert at_once.session.commands == one_each.session.commands[-2:]
