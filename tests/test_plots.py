import pathlib
import runpy
import shutil

import pytest

from ambsar import LSB
from ambsar.plots import dnl_draws, draw_levels, main, read_codes, sar_code, worst_draw

CASES = pathlib.Path(__file__).parent / "cases"
DNL = CASES / "plots"
SINE = CASES / "spectrum" / "coherent_sine.py"
PNG = b"\x89PNG\r\n\x1a\n"


@pytest.fixture
def codes(tmp_path):
    path = tmp_path / "sine.codes"
    record = runpy.run_path(str(SINE))["codes"]()
    path.write_text("\n".join(str(code) for code in record) + "\n")
    return path


def test_the_three_plots_are_written(tmp_path, codes):
    assert main(["--dnl", str(DNL), "--codes", str(codes), "--out", str(tmp_path / "plots")]) == 0
    for name in ("ambsar_transfer.png", "ambsar_dnl.png", "ambsar_spectrum.png"):
        data = (tmp_path / "plots" / name).read_bytes()
        assert data.startswith(PNG)
        assert len(data) < 60_000


def test_the_worst_draw_is_the_larger_dnl():
    draws = dnl_draws([DNL])
    assert [(corner, draw, view) for corner, draw, _, view in draws] == [
        ("slow", 1, "extracted DAC"), ("slow", 2, "extracted DAC")]
    (corner, draw, _, _), value = worst_draw(draws)
    assert (corner, draw) == ("slow", 1)
    assert value == pytest.approx(0.2032, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_draw_in_both_orders(order):
    draws = [("slow", 1, "a", "view"), ("slow", 2, "b", "view"), ("fast", 3, "c", "view")][::order]
    dnl = {"a": 0.2, "b": 0.6, "c": 0.4}
    (corner, draw, _, _), value = worst_draw(draws, read=dnl.get)
    assert (corner, draw, value) == ("slow", 2, 0.6)


def test_an_ideal_dac_converts_to_the_floor_of_the_input():
    levels = [code * LSB for code in range(256)]
    assert [sar_code(levels, (k + 0.5) * LSB) for k in (0, 1, 127, 128, 254, 255)] == [0, 1, 127, 128, 254, 255]


def test_levels_of_a_draw_rise_to_full_scale():
    levels = draw_levels(DNL / "spec" / "dnl" / "slow_sample_1" / "run.log")
    assert levels[0] == pytest.approx(6.48e-12)
    assert levels[255] == pytest.approx(51.0267e-6, rel=1e-4)


def test_a_draw_without_its_log_fails(tmp_path):
    shutil.copytree(DNL, tmp_path / "run")
    (tmp_path / "run" / "spec" / "dnl" / "slow_sample_2" / "run.log").unlink()
    with pytest.raises(ValueError, match="slow_sample_2"):
        dnl_draws([tmp_path / "run"])


def test_a_folder_without_dnl_runs_fails(tmp_path, codes):
    assert main(["--dnl", str(tmp_path), "--codes", str(codes), "--out", str(tmp_path / "plots")]) == 1
    assert not (tmp_path / "plots").exists()


def test_a_missing_codes_file_fails(tmp_path):
    assert main(["--dnl", str(DNL), "--codes", str(tmp_path / "none"), "--out", str(tmp_path / "plots")]) == 1


def test_a_garbled_or_short_record_fails(tmp_path, codes):
    lines = codes.read_text().split()
    (tmp_path / "garbled").write_text("\n".join(lines[:100] + ["12x"] + lines[101:]))
    (tmp_path / "short").write_text("\n".join(lines[:-1]))
    (tmp_path / "high").write_text("\n".join(lines[:-1] + ["256"]))
    for name in ("garbled", "short", "high"):
        with pytest.raises(ValueError):
            read_codes(tmp_path / name)
