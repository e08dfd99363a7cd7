import pathlib

import pytest

from ambsar.dnl import figures, main
from ambsar.logvalues import read_values

CASES = pathlib.Path(__file__).parent / "cases"


def test_msb_half_lsb_low_from_a_run_log():
    result = figures((CASES / "dnl_msb_low.log").read_text())
    assert result["dnl_step"] == 127
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=0.01)
    assert result["inl_lsb"] == pytest.approx(0.25, abs=0.01)


def test_main_prints_the_figures(capsys):
    assert main(["dnl", str(CASES / "dnl_msb_low.log")]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = 0.499" in out
    assert "dnl_step = 127" in out


def test_missing_log_fails(tmp_path, capsys):
    assert main(["dnl", str(tmp_path / "run.log")]) == 1


def test_missing_bit_fails():
    text = (CASES / "dnl_msb_low.log").read_text().replace("i_b3 ", "i_bx ")
    with pytest.raises(ValueError, match="i_b3"):
        figures(text)


def test_garbled_value_fails():
    text = (CASES / "dnl_msb_low.log").read_text().replace("1.600000000e-06", "1.6e-0x6")
    with pytest.raises(ValueError, match="not a number"):
        figures(text)


def test_a_name_printed_twice_with_two_values_fails():
    with pytest.raises(ValueError, match="twice"):
        read_values("a = 1\na = 2\n", ["a"])


def test_a_name_printed_twice_alike_is_read():
    assert read_values("a = 1\na = 1.0\n", ["a"]) == {"a": 1.0}


def test_not_finite_fails():
    with pytest.raises(ValueError):
        read_values("a = nan\n", ["a"])
