import pytest

from ambsar.loops import deck_text, worst_margin


@pytest.mark.parametrize("margins, name", [({"cmp": 48.2, "th": 41.0, "dac": 50.3}, "th"),
                                           ({"dac": 50.3, "th": 41.0, "cmp": 48.2}, "th"),
                                           ({"cmp": 30.0, "th": 60.0}, "cmp"),
                                           ({"th": 60.0, "cmp": 30.0}, "cmp")])
def test_worst_margin_in_both_orders(margins, name):
    assert worst_margin(margins) == (name, margins[name])


def test_a_negative_margin_is_the_worst():
    assert worst_margin({"a": 10.0, "b": -5.0}) == ("b", -5.0)


@pytest.mark.parametrize("margins", [{}, {"a": float("nan")}, {"a": 50.0, "b": float("inf")}])
def test_garbled_margins_fail(margins):
    with pytest.raises(ValueError):
        worst_margin(margins)


def test_deck_keeps_its_title_and_drops_its_own_cells():
    source = "loop bench\n.include spice/ambsar_th.spice\nvdd vdd 0 1.8\n.end\n"
    text = deck_text(source, "/h.spice", "/n.spice").splitlines()
    assert text[:3] == ["loop bench", ".include /h.spice", ".include /n.spice"]
    assert ".include spice/ambsar_th.spice" not in text
    assert "vdd vdd 0 1.8" in text


def test_empty_deck_fails():
    with pytest.raises(ValueError):
        deck_text("", "/h", "/n")


from ambsar.loops import judged_margin, read_loops

DECK_OUTPUT = """loop 1 inet 0 rst 1
pm_deg_reset = 52.5
dc_gain_reset = 38.4
min_gain_reset = 10
pm_deg_bound = 47.0
dc_gain_bound = 0.0006
min_gain_bound = 100
pm_deg = 47.0
"""


def test_loops_are_read_by_name():
    assert read_loops(DECK_OUTPUT) == {"reset": (52.5, 38.4, 10.0), "bound": (47.0, 0.0006, 100.0)}


def test_a_loop_below_its_minimum_gain_counts_as_no_margin():
    assert judged_margin(73.8, 0.0006, 100) == 0.0
    assert judged_margin(73.8, 492, 100) == 73.8
    assert judged_margin(73.8, 100, 100) == 73.8


def test_a_dead_loop_is_the_worst_in_either_order():
    loops = read_loops(DECK_OUTPUT)
    judged = {name: judged_margin(*figures) for name, figures in loops.items()}
    assert worst_margin(judged) == ("bound", 0.0)
    reordered = dict(reversed(list(judged.items())))
    assert worst_margin(reordered) == ("bound", 0.0)


@pytest.mark.parametrize("text", [
    "",
    "pm_deg = 50\n",
    "pm_deg_a = 50\ndc_gain_a = 100\n",
    "pm_deg_a = 50\ndc_gain_a = abc\nmin_gain_a = 10\n",
    "pm_deg_a = 50\ndc_gain_a = nan\nmin_gain_a = 10\n",
    "pm_deg_a = 50\ndc_gain_a = 100\nmin_gain_a = 10\npm_deg_a = 40\n",
    "pm_deg_a = 50\ndc_gain_a = -3\nmin_gain_a = 10\n",
])
def test_garbled_or_missing_loop_figures_fail(text):
    with pytest.raises(ValueError):
        read_loops(text)
