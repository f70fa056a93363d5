"""The kit's rule table, read from sg13g2.toml, in integer nanometres for the geometry code."""

import functools
import tomllib
from pathlib import Path

TABLE = Path(__file__).with_name("sg13g2.toml")


class RuleError(KeyError):
    pass


class Rules:
    def __init__(self, data):
        self.kit = data["kit"]
        self.values = data["rules"]
        self.layers = {name: tuple(pair) for name, pair in data["layers"].items()}
        self.frame = data["frame"]
        self.grid = self.nm("grid")

    def um(self, name):
        """A rule's value in microns, by its deck name (NW_b1) or its document name (NW.b1)."""
        key = name.replace(".", "_")
        if key not in self.values:
            raise RuleError(f"no rule {name} in the {self.kit} table")
        value = self.values[key]
        if isinstance(value, str):
            raise RuleError(f"rule {name} has no number ({value})")
        return value

    def nm(self, name):
        return round(self.um(name) * 1000)

    def nm2(self, name):
        """An area rule in square nanometres."""
        return round(self.um(name) * 1000 ** 2)

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"no layer {name} in the {self.kit} layer map")
        return self.layers[name]

    def frame_nm(self, name):
        return round(self.frame[name] * 1000)

    def reach_nm(self, layer):
        """How far the kit's cells reach past their boundary on layer: (left, right, bottom, top)."""
        return tuple(round(value * 1000) for value in self.frame["reach"][layer])

    def snap_up(self, value):
        return -(-value // self.grid) * self.grid

    def snap_down(self, value):
        return value // self.grid * self.grid


@functools.cache
def load(path=TABLE):
    with open(path, "rb") as handle:
        return Rules(tomllib.load(handle))
