import re
from collections import deque
from pathlib import Path

import numpy as np
import pytest

LEF = Path(__file__).parents[1] / "lef"
GRID_NM = 20
WIRE_NM = 200
SPACE_NM = 240
SIDES = ("left", "right", "bottom", "top")


def nm(text):
    return round(float(text) * 1000)


def read_abstract(path):
    """(width, height), {pin: (direction, [Metal2 boxes])} and the Metal2 boxes of the obstructions, in nm."""
    text = path.read_text()
    width, height = (nm(value) for value in re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    pins, obstructions = {}, []
    owner, layer, direction = None, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner, layer = words[1], None
            pins[owner] = ["", []]
        elif words[:1] == ["DIRECTION"] and owner:
            pins[owner][0] = words[1]
        elif words[:1] == ["OBS"]:
            owner, layer = "OBS", None
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal2":
            box = tuple(nm(value) for value in words[1:5])
            (obstructions if owner == "OBS" else pins[owner][1]).append(box)
    return (width, height), {name: tuple(value) for name, value in pins.items()}, obstructions


def reachable_sides(size, own, others):
    """The cell sides that a Metal2 wire of the least width reaches from the pin's own Metal2 without coming
    closer than the wide-metal space to any other Metal2 of the cell."""
    width, height = size
    columns, rows = width // GRID_NM + 1, height // GRID_NM + 1
    blocked = np.zeros((rows, columns), bool)
    keep = WIRE_NM // 2 + SPACE_NM
    for x1, y1, x2, y2 in others:
        blocked[max(0, -(-(y1 - keep) // GRID_NM)):max(0, (y2 + keep) // GRID_NM + 1),
                max(0, -(-(x1 - keep) // GRID_NM)):max(0, (x2 + keep) // GRID_NM + 1)] = True

    reached = np.zeros_like(blocked)
    for x1, y1, x2, y2 in own:
        reached[-(-y1 // GRID_NM):y2 // GRID_NM + 1, -(-x1 // GRID_NM):x2 // GRID_NM + 1] = True
    reached &= ~blocked
    queue = deque(zip(*np.nonzero(reached)))
    while queue:
        row, column = queue.popleft()
        for next_row, next_column in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
            if 0 <= next_row < rows and 0 <= next_column < columns and not reached[next_row, next_column] \
                    and not blocked[next_row, next_column]:
                reached[next_row, next_column] = True
                queue.append((next_row, next_column))

    edges = {"left": reached[:, 0], "right": reached[:, -1], "bottom": reached[0, :], "top": reached[-1, :]}
    return {side for side in SIDES if edges[side].any()}


OUTPUTS = [(path.stem, name) for path in sorted(LEF.glob("MOLT_*.lef"))
           for name, (direction, _) in read_abstract(path)[1].items() if direction == "OUTPUT"]


def test_every_shifter_has_an_output():
    assert {cell for cell, _ in OUTPUTS} >= {"MOLT_LSHV_X1", "MOLT_LSCI_X1", "MOLT_LSC_X1"}


@pytest.mark.parametrize("cell, pin", OUTPUTS)
def test_output_reaches_two_sides_on_metal2(cell, pin):
    size, pins, obstructions = read_abstract(LEF / f"{cell}.lef")
    own = pins[pin][1]
    if not own:
        pytest.fail(f"{cell} {pin} has no Metal2 in its pin")
    others = obstructions + [box for name, (_, boxes) in pins.items() if name != pin for box in boxes]
    sides = reachable_sides(size, own, others)
    assert len(sides) >= 2, f"{cell} {pin} reaches only {sorted(sides) or 'no side'} on Metal2"


def test_a_boxed_pin_reaches_no_side():
    own = [(400, 400, 600, 600)]
    walls = [(0, 0, 1000, 100), (0, 900, 1000, 1000), (0, 0, 100, 1000), (900, 0, 1000, 1000)]
    assert reachable_sides((1000, 1000), own, walls) == set()


def test_an_open_channel_is_found():
    own = [(400, 400, 600, 600)]
    walls = [(0, 0, 1000, 100), (0, 900, 1000, 1000), (0, 0, 100, 1000)]
    assert reachable_sides((1000, 1000), own, walls) == {"right"}
