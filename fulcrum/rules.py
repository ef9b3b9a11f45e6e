"""The one rule table that every layout script reads."""

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "sky130.toml"


class RuleError(Exception):
    pass


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise RuleError(f"{key} = {value!r} is not a length in um")
    return float(value)


class Rules:
    def __init__(self, path=TABLE):
        self.path = Path(path)
        try:
            data = tomllib.loads(self.path.read_text())
        except FileNotFoundError:
            raise RuleError(f"{self.path}: no such rule table") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise RuleError(f"{self.path}: not a TOML table ({error})") from None
        self.grid = _number("grid", data.get("grid"))
        if self.grid <= 0:
            raise RuleError("grid must be above zero")
        self._layers = self._section(data, "layer")
        self._rules = self._section(data, "rule")
        self._template = self._section(data, "template")
        for key, value in self._layers.items():
            if not (isinstance(value, list) and len(value) == 2 and all(isinstance(n, int) and not isinstance(n, bool) and 0 <= n < 256 for n in value)):
                raise RuleError(f"layer {key} = {value!r} is not [layer, datatype]")
        for key, value in self._rules.items():
            self._rules[key] = _number(f"rule {key}", value)

    def _section(self, data, name):
        section = data.get(name)
        if not isinstance(section, dict):
            raise RuleError(f"{self.path}: no [{name}] table")
        return dict(section)

    def layer(self, name):
        try:
            return tuple(self._layers[name])
        except KeyError:
            raise RuleError(f"no layer {name!r} in {self.path.name}") from None

    def __getitem__(self, rule):
        try:
            return self._rules[rule]
        except KeyError:
            raise RuleError(f"no rule {rule!r} in {self.path.name}") from None

    def template(self, key, kind=float):
        """A template value: a length (float), a count (int), a name (str) or a list of lengths (list)."""
        try:
            value = self._template[key]
        except KeyError:
            raise RuleError(f"no template value {key!r} in {self.path.name}") from None
        if kind is str:
            if not isinstance(value, str) or not value:
                raise RuleError(f"template {key} = {value!r} is not a name")
            return value
        if kind is list:
            if not isinstance(value, list) or not value:
                raise RuleError(f"template {key} = {value!r} is not a list of lengths")
            return [_number(f"template {key}", one) for one in value]
        if kind is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise RuleError(f"template {key} = {value!r} is not a whole count")
            return value
        return _number(f"template {key}", value)

    def snap(self, value):
        """The nearest grid point, in um."""
        return round(round(value / self.grid) * self.grid, 6)

    def snap_up(self, value):
        return round(math.ceil(round(value / self.grid, 6)) * self.grid, 6)
