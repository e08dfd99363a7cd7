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
