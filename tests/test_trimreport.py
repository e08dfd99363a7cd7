import pathlib
import shutil

import pytest

from ambsar.trimreport import main, read_corner, read_run, report

CASES = pathlib.Path(__file__).parent / "cases" / "trim"
CORNERS = CASES / "corners.toml"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    return tmp_path / "run"


def log(run, corner):
    return run / "spec" / "fullscale" / corner / "command.log"


def write(run, corner, old, new):
    path = log(run, corner)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def rows(text):
    """Cells of the table's rows by corner, with the header's names."""
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return {cells[0]: dict(zip(head, cells)) for cells in
            ([cell.strip() for cell in line.strip("|").split("|")] for line in lines[1:])}


def test_a_corner_is_read_from_its_log():
    values = read_corner([CASES], "tt")
    assert values["trim_word"] == 16
    assert values["t255_ua"] == pytest.approx(51.0234)
    assert "t255_model_ua" not in values


def test_before_and_after_land_in_their_columns():
    table = rows(report([CASES], "a test run", CORNERS))
    assert list(table) == ["tt", "slow", "fast"]
    slow = table["slow"]
    assert slow["conditions"] == "ss, 1.62 V, -40 C"
    assert slow["word"] == "22"
    assert slow["residual (LSB)"] == "0.45"
    assert slow["gain error before trim, word 16 (LSB)"] == "5.81"
    assert slow["gain error after trim (LSB)"] == "1.05"
    assert slow["T255 at the trim point (uA)"] == "51.089"
    assert slow["T255 at the corner (uA)"] == "50.791"
    assert table["fast"]["gain error before trim, word 16 (LSB)"] == "3.30"
    assert table["fast"]["gain error after trim (LSB)"] == "0.87"


def test_the_report_names_its_generator_run_and_views():
    text = report([CASES], "a test run", CORNERS)
    assert "python/ambsar/trimreport.py" in text
    assert "a test run" in text
    assert "extracted ambsar_dac; schematic ambsar_th" in text
    assert "not measured" in text


def test_main_writes_the_report(tmp_path):
    out = tmp_path / "trim.md"
    assert main([str(CASES), "--out", str(out), "--limits", str(CORNERS)]) == 0
    assert "| tt | tt, 1.8 V, 27 C | 16 | 6 |" in out.read_text()


def test_a_missing_corner_fails_and_writes_nothing(run, tmp_path):
    shutil.rmtree(run / "spec" / "fullscale" / "fast")
    out = tmp_path / "trim.md"
    assert main([str(run), "--out", str(out), "--limits", str(CORNERS)]) == 1
    assert not out.exists()


def test_a_corner_in_two_folders_fails(run):
    with pytest.raises(ValueError, match="expected one run"):
        read_run([run, CASES])


def test_corners_from_two_folders(run, tmp_path):
    other = tmp_path / "other"
    (other / "spec" / "fullscale").mkdir(parents=True)
    shutil.move(run / "spec" / "fullscale" / "slow", other / "spec" / "fullscale" / "slow")
    assert read_run([run, other])["slow"]["trim_word"] == 22


def test_a_missing_log_fails(run):
    log(run, "slow").unlink()
    with pytest.raises(ValueError, match="slow"):
        read_run([run])


@pytest.mark.parametrize("old, new", [("residual_lsb", "residual"), ("gain_err_untrimmed_lsb", "gain_err_x"),
                                      ("gain_err_lsb = 0.867188", "gain_err_lsb = 0.86x"),
                                      ("trim_word = 13", "trim_word = 13.5"), ("trim_word = 13", "trim_word = 32"),
                                      ("t255_ua = 51.1734", "t255_ua = -51.1734"),
                                      ("gain_err_lsb = 0.867188", "gain_err_lsb = nan")])
def test_a_missing_or_garbled_figure_fails(run, old, new):
    write(run, "fast", old, new)
    with pytest.raises(ValueError, match="fast"):
        read_run([run])


def test_the_model_columns_appear_when_every_corner_has_them(run):
    for corner in ("tt", "slow", "fast"):
        with log(run, corner).open("a") as file:
            file.write("t255_model_ua = 51.05\nt255_diff_lsb = 0.13\n")
    table = rows(report([run], "a test run", CORNERS))
    assert table["tt"]["model T255 (uA)"] == "51.050"
    assert table["fast"]["model against transistors (LSB)"] == "0.13"


def test_the_model_at_one_corner_only_fails(run):
    with log(run, "slow").open("a") as file:
        file.write("t255_model_ua = 51.05\nt255_diff_lsb = 0.13\n")
    with pytest.raises(ValueError, match="tt, fast"):
        read_run([run])


def test_half_the_model_pair_fails(run):
    with log(run, "tt").open("a") as file:
        file.write("t255_model_ua = 51.05\n")
    with pytest.raises(ValueError, match="t255_diff_lsb"):
        read_run([run])


def test_a_word_at_the_end_of_the_range_is_named(run):
    write(run, "slow", "trim_word = 22", "trim_word = 31")
    assert "end of the trim range at slow" in report([run], "a test run", CORNERS)


def test_a_corner_missing_from_the_limits_fails(tmp_path):
    limits = tmp_path / "corners.toml"
    limits.write_text(CORNERS.read_text().replace('name = "fast"', 'name = "hot"'))
    with pytest.raises(ValueError, match="no corner fast"):
        report([CASES], "a test run", limits)


def test_a_run_without_netlists_fails(run):
    shutil.rmtree(run / "netlists")
    with pytest.raises(ValueError, match="netlists"):
        report([run], "a test run", CORNERS)
