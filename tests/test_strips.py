import importlib.util

import pytest

from fulcrum.layout import Cell, LayoutError
from fulcrum.rules import ROOT
from fulcrum.strips import GATE_SPACING, STRIP_GAP, Contact as C, Gate as G, Strips


def inverter_pair(rows):
    rows.strip(C("a"), G("in"), C("rail"), G("a"), C("out"))


def test_a_strip_runs_contact_gate_contact():
    rows = Strips(Cell("strips", sites=4, npc=True))
    with pytest.raises(LayoutError, match="ends on a contact"):
        rows.strip(C("a"), G("b"))
    with pytest.raises(LayoutError, match="ends on a contact"):
        rows.strip(C("a"), C("b"), C("c"))


def test_the_strips_must_fit_the_cell():
    # one inverter: its diffusion from the first contact to the last, and difftap.3 / 2 to each side
    cell = Cell("strips", sites=3, npc=True)
    span = cell.r["difftap.3"] + 2 * cell.edge() + 2 * GATE_SPACING
    assert span <= cell.width
    rows = Strips(cell)
    rows.strip(C("rail"), G("in"), C("out"))
    assert rows.place() == pytest.approx(span)

    # a second inverter after the gap between strips does not fit in three sites
    rows = Strips(Cell("strips", sites=3, npc=True))
    rows.strip(C("rail"), G("in"), C("out"))
    rows.strip(C("rail"), G("out"), C("z"))
    with pytest.raises(LayoutError, match="more than"):
        rows.place()
    rows = Strips(Cell("strips", sites=6, npc=True))
    rows.strip(C("rail"), G("in"), C("out"))
    rows.strip(C("rail"), G("out"), C("z"))
    assert rows.place() == pytest.approx(span * 2 - cell.r["difftap.3"] - 2 * cell.edge() + STRIP_GAP)


def test_a_pin_lands_on_a_vertical_track():
    rows = Strips(Cell("strips", sites=4, npc=True))
    rows.strip(C("rail"), G("in", pin="INPUT"), C("out", pin="OUTPUT"))
    rows.place()
    assert all(rows.t.on_x_track(item.x) for item in rows.strips[0][1:])


def test_a_split_gate_needs_its_partner():
    rows = Strips(Cell("strips", sites=6, npc=True))
    rows.strip(C("a"), G("s", "t"), C("z"), G("s", "t"), C("b"))
    rows.place()
    with pytest.raises(LayoutError, match="no partner"):
        rows.draw()


def test_pair_options_are_checked():
    with pytest.raises(LayoutError, match="first or the second gate"):
        G("s", "t", pads="both")


def test_a_gate_that_reaches_nothing_fails():
    rows = Strips(Cell("strips", sites=4, npc=True))
    rows.strip(C("rail"), G("in"), C("out", pin="OUTPUT"))
    rows.place()
    rows.draw()
    with pytest.raises(LayoutError, match="reach no other column and no pin"):
        rows.route()


def two_nets(fixed):
    """A gate of net b beside a contact of net a, each net with a second column far to the right."""
    rows = Strips(Cell("strips", sites=12, npc=True))
    rows.strip(C("a"), G("b"), C("rail"), G("x"), C("y"))
    rows.strip(C("b"), G("a"), C("rail"), G("y"), C("x"))
    rows.place()
    rows.draw()
    return rows, rows.route(fixed)


def test_mcons_of_two_nets_on_neighbouring_tracks_must_not_face_each_other():
    # the gate of b is one li1-to-gate spacing from the contact of a, so their mcons clash a track apart
    with pytest.raises(LayoutError, match="no track plan"):
        two_nets({"a": 5, "b": 6, "x": 2, "y": 9})
    with pytest.raises(LayoutError, match="no track plan"):
        two_nets({"a": 6, "b": 5, "x": 2, "y": 9})
    rows, tracks = two_nets({"a": 5, "b": 7, "x": 2, "y": 9})
    assert tracks == {"a": 5, "b": 7, "x": 2, "y": 9}


def test_a_track_that_a_terminal_cannot_reach_is_refused():
    with pytest.raises(LayoutError, match="no one track reaches"):
        two_nets({"a": 0, "b": 7, "x": 2, "y": 9})


def test_the_search_finds_a_plan_on_its_own():
    rows, tracks = two_nets(None)
    assert set(tracks) == {"a", "b", "x", "y"}
    assert len({tracks["a"], tracks["b"]}) == 2


def compressor():
    spec = importlib.util.spec_from_file_location("cmp42_layout", ROOT / "cells" / "cmp42" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.draw()


def test_the_compressor_fits_its_width_and_every_pin_can_be_reached():
    cell = compressor()
    assert cell.width <= cell.t.max_width + 1e-9
    pins = [text for layer, text, _, _ in cell.labels if layer == "li1_label"]
    assert sorted(pins) == ["CARRY", "CIN", "COUT", "SUM", "X1", "X2", "X3", "X4"]
    for pin in pins:
        assert cell.landing_clearance(pin) >= cell.r["m1.2"] - 1e-9, pin


def pinned(fixed):
    """An inverter whose input pin has a second gate column, beside a net that runs over the pin's column."""
    rows = Strips(Cell("strips", sites=12, npc=True))
    rows.strip(C("rail"), G("in", pin="INPUT"), C("a"), G("b"), C("rail"))
    rows.strip(C("b"), G("in"), C("a"))
    rows.place()
    rows.draw()
    return rows.route(fixed)


@pytest.mark.parametrize("rail_side", [1, 10])
def test_a_pin_keeps_off_the_tracks_beside_the_rails(rail_side):
    with pytest.raises(LayoutError, match="no one track reaches"):
        pinned({"in": rail_side})
    assert pinned({"in": rail_side + (1 if rail_side == 1 else -1), "a": 7 if rail_side == 1 else 3})["in"] != rail_side


def crossed(fixed):
    """An input pin two columns from each contact of net a, whose met1 then runs over the pin's column."""
    rows = Strips(Cell("strips", sites=12, npc=True))
    rows.strip(C("a"), G("x"), C("rail"), G("in", pin="INPUT"), C("rail"), G("y"), C("a"))
    rows.strip(C("x"), G("in"), C("y"))
    rows.place()
    rows.draw()
    return rows.route(fixed)


def test_a_tall_landing_on_a_pin_keeps_m1_2_from_the_next_track():
    # on the next track a's met1 comes 0.155 um from the pin's mcon pad but 0.125 um from a 0.29 um tall landing
    with pytest.raises(LayoutError, match="no track plan"):
        crossed({"in": 5, "a": 6})
    with pytest.raises(LayoutError, match="no track plan"):
        crossed({"in": 6, "a": 5})
    assert {net: track for net, track in crossed({"in": 5, "a": 7}).items() if net in ("in", "a")} == {"in": 5, "a": 7}
    tracks = crossed(None)
    assert abs(tracks["in"] - tracks["a"]) > 1 and tracks["in"] not in (1, 10)
