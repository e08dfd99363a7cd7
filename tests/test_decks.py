"""Every ngspice deck in benches/ runs on one thread.

ngspice here is built with OpenMP and loads its devices on two threads unless told otherwise; the order of the
threads' sums then moves a figure from run to run (powerup at slow printed 95.95 us once and 31.49 us on the same
deck), and each run takes two cores of the eight that sign-off shares out one run a core.
"""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("*.sp"))


def control_sections_missing_one_thread(text):
    """Line numbers of .control lines not followed at once by 'set num_threads=1'."""
    lines = [line.strip().lower() for line in text.splitlines()]
    missing = []
    for number, line in enumerate(lines):
        if line == ".control":
            following = lines[number + 1] if number + 1 < len(lines) else ""
            if following.replace(" ", "") != "setnum_threads=1":
                missing.append(number + 1)
    return missing


def test_the_bench_folder_holds_decks():
    assert len(DECKS) >= 16


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_each_deck_sets_one_thread_first(deck):
    text = deck.read_text()
    assert ".control" in text.lower(), f"{deck.name} has no control section"
    assert control_sections_missing_one_thread(text) == []


def test_a_deck_without_the_setting_is_refused():
    assert control_sections_missing_one_thread("title\n.control\ntran 1n 1u\n.endc\n") == [2]


def test_a_setting_later_in_the_section_is_refused():
    text = "title\n.control\nop\nset num_threads=1\n.endc\n"
    assert control_sections_missing_one_thread(text) == [2]


def test_a_deck_with_the_setting_first_passes():
    assert control_sections_missing_one_thread("title\n.control\nset num_threads=1\nop\n.endc\n") == []
