import os

import pytest

from ambsar.cputable import main, markdown, run_seconds, table


def make_run(folder, span):
    folder.mkdir(parents=True)
    first = folder / "run.sp"
    last = folder / "run.log"
    first.write_text("deck")
    last.write_text("log")
    os.utime(first, (1000.0, 1000.0))
    os.utime(last, (1000.0 + span, 1000.0 + span))


def test_spans_add_up_per_bench(tmp_path, monkeypatch):
    make_run(tmp_path / "codes" / "tt", 600)
    make_run(tmp_path / "codes" / "slow", 120)
    make_run(tmp_path / "dnl" / "tt_sample_1", 6)
    rows = table(tmp_path)
    by_name = {row[0]: row for row in rows}
    assert by_name["codes"][1] == 2
    assert by_name["codes"][3] == pytest.approx(600, abs=1)
    assert by_name["dnl"][1] == 1
    text = markdown(rows)
    assert "| codes | 2 |" in text
    assert "| all | 3 |" in text


def test_longest_run_in_both_orders(tmp_path):
    make_run(tmp_path / "a" / "one", 60)
    make_run(tmp_path / "a" / "two", 300)
    make_run(tmp_path / "b" / "one", 300)
    make_run(tmp_path / "b" / "two", 60)
    rows = {row[0]: row for row in table(tmp_path)}
    assert rows["a"][3] == pytest.approx(300, abs=1)
    assert rows["b"][3] == pytest.approx(300, abs=1)


def test_empty_or_missing_folders_fail(tmp_path):
    with pytest.raises(ValueError):
        table(tmp_path)
    (tmp_path / "x" / "run").mkdir(parents=True)
    with pytest.raises(ValueError):
        run_seconds(tmp_path / "x" / "run")
    assert main(["cputable", str(tmp_path / "missing")]) == 1
