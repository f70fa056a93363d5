import argparse
import importlib.util
import json
import math
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
specification = importlib.util.spec_from_file_location("study", STUDY / "run.py")
study = importlib.util.module_from_spec(specification)
specification.loader.exec_module(study)

Corner = study.Corner

# the runs behind one cost, chosen where earlier sizings failed first
RUNS = [
    ("delay", "fast_edges", Corner("tt", "typ", 27), {}),
    ("delay", "fast_edges", Corner("ss", "slow", 125), {}),
    ("delay", "fast_edges", Corner("ss", "slow", -40), {}),
    ("held", "slow_edges", Corner("tt", "typ", 25), {}),
    *[("bare", "slow_edges", Corner(process, supplies, temperature), {"couplers": False})
      for process, supplies, temperature in (("ss", "slow", -40), ("sf", "slow", -40), ("fs", "slow", 125),
                                             ("sf", "slow", 125), ("fs", "slow", -40), ("ss", "slow_window", -40),
                                             ("ss", "slow_window", 125), ("tt", "typ_window", -40),
                                             ("tt", "fast", -40), ("sf", "slow_window", 125),
                                             ("fs", "slow_window", -40))],
    *[("stress_doubled", scenario, Corner(process, supplies, temperature), {"wire": 2 * study.WIRE})
      for scenario, process, supplies, temperature in (("window_1g", "tt", "typ", -40), ("window_1g", "ss", "slow", -40),
                                                        ("window_1g", "tt", "typ", 125), ("window_500m", "ss", "slow", 125),
                                                        ("toggle_1g_10f", "tt", "fast", -40),
                                                        ("toggle_1g_10f", "tt", "fast", 125),
                                                        ("toggle_20m_slow", "tt", "typ", -40),
                                                        ("window_20m_slow", "ss", "slow", -40),
                                                        ("toggle_1g_300f", "tt", "typ", -40),
                                                        ("toggle_20m_slow", "tt", "fast", 27))],
    ("stress", "toggle_500m_300f", Corner("tt", "fast", -40), {}),
]

# Stress is held 60 mV and 70 mV inside the limits in the doubled runs, because the search sees only ten of them.
DRAIN_SOURCE_TARGET = 1.44
GATE_TARGET = 1.58
POWER_TARGET = 0.85e-9
STEP = 1.35
SMALLEST = 0.15
LARGEST = 4.0
LARGEST_COUPLER = 40.0


def cost(runs, size, weight):
    total, notes = 0.0, {}
    for run in runs:
        result = run.result
        where = f"{run.row} {run.scenario} {run.corner.label()}"
        if "error" in result:
            total += 50
            notes[where] = "failed"
            continue
        if run.row == "delay":
            factor = 1 if run.corner.supplies == "typ" else study.SLOW_FACTOR
            for figure, limit in (("delay_rise", study.DELAY_LIMIT), ("delay_fall", study.DELAY_LIMIT),
                                  ("edge_rise", study.EDGE_LIMIT), ("edge_fall", study.EDGE_LIMIT)):
                ratio = result[figure] / (limit * factor) if math.isfinite(result[figure]) else 5
                total += 3 * max(0, ratio - 0.85) + 20 * max(0, ratio - 1) + 0.3 * ratio
            notes[where] = " ".join(f"{result[key] * 1e12:.0f}" for key in ("delay_rise", "delay_fall",
                                                                            "edge_rise", "edge_fall"))
        elif run.row == "held":
            power = max(result["power_rise"], result["power_fall"])
            total += 5e9 * max(0, power - POWER_TARGET) + 50e9 * max(0, power - study.HELD_POWER_LIMIT)
            notes[where] = f"{power * 1e9:.3f} nW"
        elif run.row == "bare":
            total += 20 * (result["y_error"] > study.SETTLE_FRACTION) + 0.2e9 * max(0, result["settle"] - 5e-9)
            notes[where] = f"{result['settle'] * 1e9:.2f} ns"
        else:
            total += 10 * max(0, result["ds"] - DRAIN_SOURCE_TARGET) + 10 * max(0, result["gate"] - GATE_TARGET)
            total += 100 * max(0, result["ds"] - study.DRAIN_SOURCE_LIMIT) + 100 * max(0, result["gate"] - study.GATE_LIMIT)
            notes[where] = f"{result['ds']:.3f} {result['ds_where'].split()[0]} {result['gate']:.3f}"
    coupling = sum(size[key] for key in study.COUPLERS)
    width = sum(sum(value) if isinstance(value, tuple) else value
                for key, value in size.items() if key not in study.COUPLERS)
    return total + weight * coupling / 100 + width / 100, notes


def evaluate(name, body, size, weight, pool, workers):
    candidate = study.ladder_cell(name, "", body, size)
    runs = [study.Run(f"{name}_{row}_{scenario}_{corner.key()}", candidate, row, scenario, corner, **options)
            for row, scenario, corner, options in RUNS]
    done = list(pool.map(lambda run: study.simulate(run, workers, False), runs))
    return cost(done, size, weight)


def moved(size, key, factor):
    value = size[key]
    if key in study.COUPLERS:
        changed = min(LARGEST_COUPLER, value * factor) if value > 0 else (4.0 if factor > 1 else 0.0)
        changed = round(changed, 1)
    elif isinstance(value, tuple):
        scale = min(LARGEST / value[1], max(SMALLEST / value[0], factor))
        changed = tuple(round(part * scale, 2) for part in value)
    else:
        changed = round(min(LARGEST, max(SMALLEST, value * factor)), 2)
    return dict(size, **{key: changed})


def arguments(argv):
    parser = argparse.ArgumentParser(description="Coordinate search over the sizes of one candidate.")
    parser.add_argument("--candidate", choices=("shared", "island"), required=True)
    parser.add_argument("--rounds", type=int, default=2)
    parser.add_argument("--weight", type=float, default=4.0, help="cost of 100 fF of couplers")
    parser.add_argument("--start", help="a JSON file of sizes to start from, else the committed ones")
    parser.add_argument("--directory", default=str(study.ROOT / "build" / "studies" / "lsci" / "search"))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    body = {"shared": "own", "island": "vddh"}[options.candidate]
    size = dict(study.SHARED if options.candidate == "shared" else study.ISLAND)
    if options.start:
        size.update({key: tuple(value) if isinstance(value, list) else value
                     for key, value in json.loads(Path(options.start).read_text()).items()})
    directory = Path(options.directory)
    workers = study.Workers(directory)

    # one pool for the whole search, so that each of its threads keeps its own run folder
    pool = ThreadPoolExecutor(max_workers=study.WORKERS)
    count = 0
    best, notes = evaluate(options.candidate, body, size, options.weight, pool, workers)
    print(f"start {best:.3f}")
    factor = STEP
    for round_number in range(options.rounds):
        keys = sorted(size)
        random.Random(round_number).shuffle(keys)
        improved = False
        for key in keys:
            for step in (factor, 1 / factor):
                trial = moved(size, key, step)
                if trial == size:
                    continue
                count += 1
                value, trial_notes = evaluate(options.candidate, body, trial, options.weight, pool, workers)
                if value < best - 1e-3:
                    size, best, notes, improved = trial, value, trial_notes, True
                    print(f"round {round_number}: {key} x{step:.2f}, cost {best:.3f}", flush=True)
                    break
        if not improved:
            factor = 1 + (factor - 1) / 2

    print(json.dumps(size))
    for where, note in notes.items():
        print(f"  {where}: {note}")
    pool.shutdown()
    (directory / f"{options.candidate}.json").write_text(json.dumps(size, indent=1))
    print(f"{count} evaluations of {len(RUNS)} runs each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
