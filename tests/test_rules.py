"""Loading the rule table."""

import re

import pytest

from fulcrum.rules import TABLE, RuleError, Rules


def edited(tmp_path, key, value=None):
    """A copy of the table with one entry changed, or dropped when value is None."""
    def replace(match):
        return "" if value is None else f"{match.group(1)}{key}{match.group(1)} = {value}\n"

    text, count = re.subn(rf'^("?){re.escape(key)}\1 = .*\n', replace, TABLE.read_text(), flags=re.M)
    assert count == 1
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    return path


def test_real_table_loads():
    rules = Rules()
    assert rules.grid == 0.005
    assert rules["poly.7"] == 0.25
    assert rules.layer("met1") == (68, 20)
    assert rules.template("site", str) == "unit12t"
    assert rules.template("contact_rows", list) == [1.36, 1.87, 2.38]


@pytest.mark.parametrize("key, read", [
    ("poly.7", lambda rules: rules["poly.7"]),
    ("met1", lambda rules: rules.layer("met1")),
    ("nwell_bottom", lambda rules: rules.template("nwell_bottom")),
])
def test_missing_key_is_named(tmp_path, key, read):
    rules = Rules(edited(tmp_path, key))
    with pytest.raises(RuleError, match=re.escape(key)):
        read(rules)


def test_missing_grid(tmp_path):
    with pytest.raises(RuleError, match="grid"):
        Rules(edited(tmp_path, "grid"))


@pytest.mark.parametrize("value", ['"0.25"', "-0.25", "true", "inf", "[0.25]"])
def test_garbled_rule_is_named(tmp_path, value):
    with pytest.raises(RuleError, match=re.escape("poly.7")):
        Rules(edited(tmp_path, "poly.7", value))


@pytest.mark.parametrize("key, value", [("nwell_bottom", "-2.04"), ("tracks", "true"), ("contact_rows", '[1.36, "1.87"]')])
def test_garbled_template_value_is_named(tmp_path, key, value):
    rules = Rules(edited(tmp_path, key, value))
    with pytest.raises(RuleError, match=key):
        rules.template(key)


@pytest.mark.parametrize("value", ["[68]", "[68, 20, 0]", '["met1", 20]', "[68, 256]", "[68, -1]", "68", "[68.0, 20]"])
def test_garbled_layer_is_named(tmp_path, value):
    with pytest.raises(RuleError, match="met1"):
        Rules(edited(tmp_path, "met1", value))


def test_bool_in_layer_is_named(tmp_path):
    with pytest.raises(RuleError, match="met1"):
        Rules(edited(tmp_path, "met1", "[68, true]"))


def test_missing_file(tmp_path):
    with pytest.raises(RuleError, match="no such rule table"):
        Rules(tmp_path / "absent.toml")


def test_not_toml(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text(TABLE.read_text().replace("[rule]", "[rule", 1))
    with pytest.raises(RuleError):
        Rules(path)


def test_missing_section(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text(TABLE.read_text().replace("[rule]", "[rules]", 1))
    with pytest.raises(RuleError, match=re.escape("[rule]")):
        Rules(path)


def test_binary_file(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_bytes(b"\x00\x02\xff\xfe")
    with pytest.raises(RuleError):
        Rules(path)
