import pathlib
import shutil

import pytest

from ambsar.crossings import Budget, conditions, main, misses, read_run, run_folder, table

CASES = pathlib.Path(__file__).parent / "cases" / "crossings"


def test_known_table_from_the_fixture():
    text, complete = table(CASES, cases=("hot", "cold"), benches=("th_track", "th_loop"))
    assert complete
    lines = text.splitlines()
    assert "| hot | fs, 1.62 V, 85 C, vddd 1.62 V |" in lines
    assert "| cold | sf, 1.62 V, -40 C, vddd 1.98 V |" in lines
    assert "| th_track | met | misses settle_ns |" in lines
    assert "| th_loop | misses dc_gain_boost | misses pm_deg, noise_lsb_rms, vds_margin_worst |" in lines
    assert "| hot | 160.5 | 190.2 | 190.2 | none |" in lines
    assert "| cold | 120 | 250 | 250 | settle_ns 250 |" in lines
    assert "| hot | 70 | 900 | 66 | 60 | 0.08 | 0.15 | dc_gain_boost 60 |" in lines
    assert "python/ambsar/crossings.py" in text


def test_a_bound_taken_from_another_figure():
    budget = Budget("dc_gain_boost", "min", None, "gain", against="min_gain_boost")
    assert budget.missed({"dc_gain_boost": 79.0, "min_gain_boost": 80.0})
    assert not budget.missed({"dc_gain_boost": 81.0, "min_gain_boost": 80.0})


def test_a_magnitude_budget_catches_either_sign():
    budget = Budget("pedestal_lsb_worst", "max", 0.16, "pedestal", magnitude=True)
    assert budget.missed({"pedestal_lsb_worst": -0.2})
    assert budget.missed({"pedestal_lsb_worst": 0.2})
    assert not budget.missed({"pedestal_lsb_worst": -0.1})


def test_a_miss_is_named_whichever_case_comes_first():
    for order in (("hot", "cold"), ("cold", "hot")):
        text, _ = table(CASES, cases=order, benches=("th_track",))
        row = next(line for line in text.splitlines() if line.startswith("| th_track |"))
        cells = dict(zip(order, row.strip("|").split("|")[1:]))
        assert cells["hot"].strip() == "met"
        assert cells["cold"].strip() == "misses settle_ns"


def test_missing_run_log_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "runs")
    (run_folder(tmp_path / "runs", "th_track", "cold") / "run.log").unlink()
    text, complete = table(tmp_path / "runs", cases=("hot", "cold"), benches=("th_track",))
    assert not complete
    assert "| th_track | met | FAILED (no run log) |" in text.splitlines()


@pytest.mark.parametrize("log", ["settle_up_ns = 120\nsettle_down_ns = 250\n",
                                 "settle_up_ns = 120\nsettle_down_ns = 250\nsettle_ns = nan\n",
                                 "settle_up_ns = 120\nsettle_down_ns = 250\nsettle_ns = fast\n",
                                 ""])
def test_garbled_run_log_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    values, reason = read_run(tmp_path, "th_track")
    assert values is None
    assert reason.startswith("unread")


def test_main_exits_nonzero_on_an_unread_run(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "FAILED (no run log)" in out


def test_a_deck_that_does_not_say_where_it_ran_fails():
    with pytest.raises(ValueError):
        conditions("ambsar_th track\n.param vddd=1.8\n")


def test_misses_lists_only_the_missed_budgets():
    values = {"pm_deg": 50.0, "dc_gain_track": 600.0, "min_gain_track": 512.0, "dc_gain_boost": 100.0,
              "min_gain_boost": 80.0, "noise_lsb_rms": 0.2, "pm_deg_track": 50.0, "pm_deg_boost": 60.0,
              "vds_margin_worst": 0.12}
    assert [budget.figure for budget in misses("th_loop", values)] == ["noise_lsb_rms"]


@pytest.mark.parametrize("margin, missed", [(0.099, True), (0.101, False), (-0.02, True)])
def test_a_stack_below_its_headroom_is_a_miss(margin, missed):
    values = {"pm_deg": 50.0, "dc_gain_track": 600.0, "min_gain_track": 512.0, "dc_gain_boost": 100.0,
              "min_gain_boost": 80.0, "noise_lsb_rms": 0.05, "vds_margin_worst": margin}
    assert ("vds_margin_worst" in [budget.figure for budget in misses("th_loop", values)]) == missed
