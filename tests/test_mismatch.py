import pathlib

import pytest

from ambsar.mismatch import draw_runs, main, read_draw, summary, views

CASES = pathlib.Path(__file__).parent / "cases" / "draws"


def figures(word, gain):
    return {"trim_word": word, "gain_err_lsb": gain, "residual_lsb": 0.1}


def test_draws_are_found_and_the_nominal_run_is_not():
    runs = draw_runs(CASES)
    assert [(bench, corner, draw) for bench, corner, draw, _ in runs] == [
        ("fullscale", "slow", 1), ("fullscale", "slow", 2), ("fullscale", "slow", 3)]


def test_a_draw_is_read():
    assert read_draw("fullscale", CASES / "spec" / "fullscale" / "slow_sample_2") == {
        "trim_word": 31, "gain_err_lsb": 1.5, "residual_lsb": 0.8}


def test_a_draw_that_printed_no_gain_fails():
    with pytest.raises(ValueError):
        read_draw("fullscale", CASES / "spec" / "fullscale" / "slow_sample_3")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(ValueError):
        read_draw("fullscale", tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_draw_in_both_orders(order):
    results = [("fullscale", "slow", 1, figures(17, 0.4)), ("fullscale", "slow", 2, figures(31, 1.5)),
               ("fullscale", "slow", 3, figures(9, 0.9)), ("fullscale", "slow", 4, None)][::order]
    [line] = summary(results)
    assert (line["worst"], line["worst_draw"]) == (1.5, 2)
    assert (line["word_low"], line["word_high"]) == (9, 31)
    assert line["at_end"] == [2]
    assert line["failed"] == [4]
    assert line["draws"] == 4


def test_the_report_lists_the_failed_run(capsys):
    assert main([str(CASES)]) == 0
    out = capsys.readouterr()
    assert "| fullscale | slow | 3 | 1.5 | 2 | 17-31 | 2 | 3 |" in out.out
    assert "slow_sample_3" in out.err


def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit):
        main([str(tmp_path)])


def test_views_are_told_from_the_netlists():
    assert views(CASES) == (["ambsar_dac"], ["ambsar_th"])


def test_the_report_names_the_views(capsys):
    main([str(CASES)])
    assert "extracted ambsar_dac; schematic ambsar_th" in capsys.readouterr().out


def test_a_folder_without_netlists_fails(tmp_path):
    (tmp_path / "spec" / "fullscale" / "slow_sample_1").mkdir(parents=True)
    with pytest.raises(SystemExit):
        main([str(tmp_path)])
