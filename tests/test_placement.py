import os
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import pytest

REPO = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent / "placement" / "place.tcl"

KIT_SITE = "CoreSite"
UPRIGHT = {"R0", "MY"}
FLIPPED = {"MX", "R180"}
BOTTOM_RAIL = {"R0": "VSS", "MX": "VDD"}
TOP_RAIL = {"R0": "VDD", "MX": "VSS"}
FIELDS = {"dbu": 2, "site": 4, "row": 7, "master": 4, "bar": 7, "inst": 6, "end": 1}

# The run reads no Liberty, so OpenROAD names every linked master once.
EXPECTED_WARNINGS = ("[WARNING ORD-2011]",)


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    x: int
    y: int
    orient: str


@dataclass
class Placement:
    dbu: int = 0
    sites: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    masters: dict = field(default_factory=dict)
    bars: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)

    def microns(self, value):
        return f"{value / self.dbu:.3f}"

    def describe(self, instance):
        return (f"{instance.name} ({instance.master}, {instance.orient}) at "
                f"({self.microns(instance.x)}, {self.microns(instance.y)}) um")

    def describe_spans(self, spans):
        return ", ".join(f"{self.microns(low)}..{self.microns(high)}" for low, high in spans)


def known(table, key, what):
    if key not in table:
        raise PlacementError(f"{what} {key} is used before it is declared")
    return key


def record(placement, kind, values):
    if kind == "dbu":
        placement.dbu = int(values[0])
        if placement.dbu <= 0:
            raise ValueError
    elif kind == "site":
        name, width, height = values
        placement.sites[name] = (int(width), int(height))
    elif kind == "row":
        name, site, x, y, orient, count = values
        placement.rows.append(Row(name, known(placement.sites, site, "site"), int(x), int(y), orient, int(count)))
    elif kind == "master":
        name, width, height = values
        placement.masters[name] = (int(width), int(height))
        placement.bars[name] = []
    elif kind == "bar":
        master, pin, *box = values
        _, low, _, high = map(int, box)
        placement.bars[known(placement.masters, master, "master")].append((pin, low, high))
    elif kind == "inst":
        name, master, x, y, orient = values
        placement.instances.append(Instance(name, known(placement.masters, master, "master"), int(x), int(y), orient))


def read_placement(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path} was not written")

    placement = Placement()
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        garbled = f"{path.name} line {number} is garbled: {line!r}"
        if ended or not fields or FIELDS.get(fields[0]) != len(fields):
            raise PlacementError(garbled)
        try:
            record(placement, fields[0], fields[1:])
        except ValueError:
            raise PlacementError(garbled) from None
        ended = fields[0] == "end"

    if not ended:
        raise PlacementError(f"{path.name} has no end line, so the run stopped before it was written")
    if not placement.dbu:
        raise PlacementError(f"{path.name} gives no database units")
    if KIT_SITE not in placement.sites:
        raise PlacementError(f"{path.name} declares no {KIT_SITE} site")
    return placement


def kit_row(placement, instance, y):
    width = placement.sites[KIT_SITE][0]
    right = instance.x + placement.masters[instance.master][0]
    for row in placement.rows:
        if row.site == KIT_SITE and row.y == y and row.x <= instance.x and right <= row.x + row.count * width:
            if row.orient not in BOTTOM_RAIL:
                raise PlacementError(f"row {row.name} is oriented {row.orient}, which puts no kit rail at its edges")
            return row
    raise PlacementError(f"{placement.describe(instance)} has no {KIT_SITE} row starting at "
                         f"y = {placement.microns(y)} um under its whole width")


def rails(placement, instance):
    row_height = placement.sites[KIT_SITE][1]
    height = placement.masters[instance.master][1]
    if height != 2 * row_height:
        raise PlacementError(f"{instance.master} is {placement.microns(height)} um tall, not two {KIT_SITE} rows")

    lower = kit_row(placement, instance, instance.y)
    upper = kit_row(placement, instance, instance.y + row_height)
    if lower.orient == upper.orient:
        raise PlacementError(f"rows {lower.name} and {upper.name} are both {lower.orient}, "
                             f"so their shared edge carries two different rails")
    return BOTTOM_RAIL[lower.orient], TOP_RAIL[lower.orient], TOP_RAIL[upper.orient]


def bar_heights(placement, instance):
    height = placement.masters[instance.master][1]
    heights = {}
    for pin, low, high in placement.bars[instance.master]:
        if instance.orient in FLIPPED:
            low, high = height - high, height - low
        heights.setdefault(pin, []).append((low, high))
    return {pin: sorted(spans) for pin, spans in heights.items()}


def check_molt_placement(placement):
    molt = [instance for instance in placement.instances if instance.master.startswith("MOLT_")]
    if not molt:
        raise PlacementError("the placement holds no MOLT instance")

    first = {}
    orientations = Counter()
    for instance in molt:
        if instance.orient not in UPRIGHT | FLIPPED:
            raise PlacementError(f"{placement.describe(instance)} is turned, which no row allows")

        found = rails(placement, instance)
        if found != ("VSS", "VDD", "VSS"):
            raise PlacementError(f"{placement.describe(instance)} sits on a {'-'.join(found)} row pair")

        heights = bar_heights(placement, instance)
        if not heights:
            raise PlacementError(f"{instance.master} has no Metal3 supply bar")
        for pin, spans in heights.items():
            reference, expected = first.setdefault(pin, (instance, spans))
            if spans != expected:
                raise PlacementError(f"{pin} bars of {placement.describe(instance)} lie at "
                                     f"{placement.describe_spans(spans)} um above its bottom edge, "
                                     f"those of {placement.describe(reference)} at "
                                     f"{placement.describe_spans(expected)} um")
        orientations[instance.master, instance.orient] += 1

    # Without both orientations of a master the bar comparison proves nothing.
    for master in sorted({instance.master for instance in molt}):
        placed = {orient for name, orient in orientations if name == master}
        if not placed & UPRIGHT or not placed & FLIPPED:
            raise PlacementError(f"{master} was placed only as {', '.join(sorted(placed))}, "
                                 f"so its bars were not compared upright and upside down")
    return orientations


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path} was not written")

    lines = path.read_text().splitlines()
    if not any(line.startswith("[INFO ODB-0227] LEF file:") for line in lines):
        raise PlacementError(f"{path.name} shows no LEF file being read")
    unexpected = [line for line in lines
                  if line.startswith(("[WARNING", "[ERROR")) and not line.startswith(EXPECTED_WARNINGS)]
    if unexpected:
        raise PlacementError(f"{path.name} has unexpected messages:\n" + "\n".join(unexpected))


def test_legal_case():
    orientations = check_molt_placement(read_placement(CASES / "placement_legal.txt"))

    assert orientations == {("MOLT_LSHV_X1", "R0"): 1, ("MOLT_LSHV_X1", "MX"): 1,
                            ("MOLT_TAPH", "MY"): 1, ("MOLT_TAPH", "R180"): 1}


@pytest.mark.parametrize("case, message", [
    ("placement_vdd_pair.txt", "shift_1 .* sits on a VDD-VSS-VDD row pair"),
    ("placement_off_row.txt", "shift_1 .* no CoreSite row starting at y = 7.561 um"),
    ("placement_past_row_end.txt", "tap_0 .* no CoreSite row starting at y = 0.000 um under its whole width"),
    ("placement_same_rows.txt", "rows ROW_2 and ROW_3 are both MX"),
    ("placement_row_turned.txt", "row ROW_1 is oriented R180"),
    ("placement_single_height.txt", "MOLT_LSHV_X1 is 3.780 um tall, not two CoreSite rows"),
    ("placement_bars_r0_first.txt", "of shift_1 \\(MOLT_LSHV_X1, MX\\) .* lie at 2.879..3.319, 4.240..4.680"),
    ("placement_bars_mx_first.txt", "of shift_0 \\(MOLT_LSHV_X1, R0\\) .* lie at 2.880..3.320, 4.241..4.681"),
    ("placement_bars_between_masters.txt", "of tap_0 \\(MOLT_TAPH, MY\\) .* lie at 2.400..2.840, 4.720..5.160"),
    ("placement_no_bars.txt", "MOLT_LSHV_X1 has no Metal3 supply bar"),
    ("placement_upright_only.txt", "MOLT_LSHV_X1 was placed only as R0"),
    ("placement_flipped_only.txt", "MOLT_TAPH was placed only as MX, R180"),
    ("placement_turned.txt", "shift_1 .* is turned"),
    ("placement_no_molt.txt", "no MOLT instance"),
])
def test_placement_failures(case, message):
    placement = read_placement(CASES / case)
    with pytest.raises(PlacementError, match=message):
        check_molt_placement(placement)


@pytest.mark.parametrize("case, message", [
    ("placement_missing.txt", "was not written"),
    ("placement_empty.txt", "has no end line"),
    ("placement_garbled.txt", "line 13 is garbled"),
    ("placement_truncated.txt", "has no end line"),
    ("placement_after_end.txt", "line 24 is garbled"),
    ("placement_unknown_master.txt", "master MOLT_LSCI_X1 is used before it is declared"),
    ("placement_no_units.txt", "gives no database units"),
    ("placement_no_kit_site.txt", "declares no CoreSite site"),
])
def test_unreadable_placements(case, message):
    with pytest.raises(PlacementError, match=message):
        read_placement(CASES / case)


def test_log_with_liberty_warnings_only():
    check_log(CASES / "placement_openroad_clean.txt")


@pytest.mark.parametrize("case, message", [
    ("placement_openroad_missing.txt", "was not written"),
    ("placement_openroad_empty.txt", "no LEF file"),
    ("placement_openroad_lef_warning.txt", "ODB-0186\\] macro MOLT_LSHV_X1 references unknown site"),
])
def test_log_failures(case, message):
    with pytest.raises(PlacementError, match=message):
        check_log(CASES / case)


def test_block_placement():
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH")
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            pytest.fail(f"{name} is not set")

    run = REPO / "build" / "placement" / os.environ.get("PYTEST_XDIST_WORKER", "run")
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    environment = {**os.environ,
                   "MOLT_LEF_DIR": str(REPO / "lef"),
                   "PLACEMENT_NETLIST": str(CASES / "placement_block.v"),
                   "PLACEMENT_RUN": str(run)}
    result = subprocess.run([openroad, "-threads", "1", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                            cwd=run, env=environment, capture_output=True, text=True)
    log = run / "openroad.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        pytest.fail(f"openroad exited with {result.returncode}, see {log}")

    check_log(log)
    orientations = check_molt_placement(read_placement(run / "placement.txt"))
    print(", ".join(f"{master} {orient} x{count}" for (master, orient), count in sorted(orientations.items())))
