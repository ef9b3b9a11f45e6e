"""Template arithmetic and the checks on its values."""

import re

import pytest

from fulcrum.rules import TABLE, RuleError, Rules
from fulcrum.template import Template, TemplateError

TEMPLATE = Template()


def edited(tmp_path, key, value):
    text, count = re.subn(rf"^{re.escape(key)} = .*$", f"{key} = {value}", TABLE.read_text(), flags=re.M)
    assert count == 1
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    return path


# Tracks and mirrors

@pytest.mark.parametrize("sites", [1, 2, 9, 52])
@pytest.mark.parametrize("flip_x, flip_y", [(True, False), (False, True), (True, True)], ids=["x", "y", "both"])
def test_mirrored_tracks_stay_on_tracks(sites, flip_x, flip_y):
    width = TEMPLATE.width(sites)
    for column in range(sites):
        for row in range(TEMPLATE.tracks):
            x, y = TEMPLATE.mirrored(TEMPLATE.x_track(column), TEMPLATE.y_track(row), width, flip_x, flip_y)
            assert TEMPLATE.on_x_track(x) and 0 < x < width
            assert TEMPLATE.on_y_track(y)


def test_just_off_a_track():
    x, y = TEMPLATE.x_track(3), TEMPLATE.y_track(5)
    assert TEMPLATE.on_x_track(x) and TEMPLATE.on_y_track(y)
    for step in (0.005, -0.005):
        assert not TEMPLATE.on_x_track(x + step)
        assert not TEMPLATE.on_y_track(y + step)


def test_widest_cell():
    assert TEMPLATE.width(52) == 23.92
    with pytest.raises(TemplateError, match="wider than 24"):
        TEMPLATE.width(53)


@pytest.mark.parametrize("sites", [0, -1, 2.5, True])
def test_width_needs_whole_sites(sites):
    with pytest.raises(TemplateError):
        TEMPLATE.width(sites)


def test_sites_of_width():
    assert TEMPLATE.sites(4.14) == 9
    with pytest.raises(TemplateError):
        TEMPLATE.sites(4.15)


# Template checks at each limit and just past it

EDGES = [
    ("nwell_bottom", 1.415, 1.41, "difftap.9"),
    ("nwell_bottom", 2.52, 2.525, "difftap.8"),
    ("nwell_bottom", 2.04, 2.042, "grid"),
    ("p_bottom_min", 2.70, 2.695, "psd.5a"),
    ("n_top_max", 1.085, 1.09, "licon.14"),
    ("y_ndiff", 0.655, 0.66, "narrowest NMOS"),
    ("y_pdiff", 3.12, 3.115, "narrowest PMOS"),
]

@pytest.mark.parametrize("key, value", [(key, good) for key, good, _, _ in EDGES])
def test_value_at_its_limit_passes(tmp_path, key, value):
    Template(Rules(edited(tmp_path, key, value)))


@pytest.mark.parametrize("key, value, rule", [(key, bad, rule) for key, _, bad, rule in EDGES])
def test_value_past_its_limit_fails(tmp_path, key, value, rule):
    with pytest.raises(TemplateError, match=re.escape(rule)):
        Template(Rules(edited(tmp_path, key, value)))


@pytest.mark.parametrize("key, value", [("site_width", '"0.46"'), ("tracks", "12.5")])
def test_wrong_kind_of_value_is_named(tmp_path, key, value):
    with pytest.raises((RuleError, TemplateError), match=key):
        Template(Rules(edited(tmp_path, key, value)))
