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
        self.decks = data["deck"]
        self.layers = {name: tuple(pair) for name, pair in data["layers"].items()}
        self.frame = data["frame"]
        self.deck = {}
        for deck, entries in self.decks.items():
            for name, entry in entries.items():
                if name in self.deck:
                    raise RuleError(f"the table lists {name} under both the {self.deck[name][0]} and the {deck} deck")
                self.deck[name] = (deck, entry)
        self.grid = self.nm("grid")

    def um(self, name):
        """A rule's value in microns, by the name that the main or maximal deck reports (M2.c1), by its
        key in the kit's rule values (NW_b1), or by that key written with a dot (NW.b1)."""
        deck, entry = self.deck.get(name, (None, None))
        if entry is None:
            value = self.values.get(name.replace(".", "_"))
            if value is None:
                raise RuleError(f"no rule {name} in the {self.kit} table")
        elif "differs" in entry:
            raise RuleError(f"rule {name} is {entry['value']} in the {deck} deck but {self.values.get(entry['differs'])} as {entry['differs']} in the kit's rule values")
        elif "check" in entry:
            raise RuleError(f"rule {name} states {entry['value']} but its check in the {deck} deck uses {entry['check']}")
        elif "rule" in entry or "generic" in entry:
            key = entry.get("rule", entry.get("generic"))
            if key not in self.values:
                raise RuleError(f"rule {name} stands for {key}, which the {self.kit} table does not hold")
            value = self.values[key]
        elif "value" in entry:
            value = entry["value"]
        elif "text" in entry:
            value = entry["text"]
        else:
            raise RuleError(f"the table's entry for {name} names no rule, value or text ({entry})")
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
