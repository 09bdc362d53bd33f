"""The start-up code table, generated from the margin model by one rule."""
import csv
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agola.codes import COUNT_MAX, GRID_AT, SKEW_AT, SKEW_EDGES, SPEED_AT, SPEED_EDGES, Table
from model.margins import CODES, KINDS, LIMITS, ModelError, from_json

PROCESSES = {"tt": (0.0, 0.0), "ss": (-1.0, -1.0), "ff": (1.0, 1.0), "sf": (-1.0, 1.0), "fs": (1.0, -1.0)}
CORNER_PROCESS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff", "sf_cold": "sf", "fs_hot": "fs"}

CALIBRATION_SUPPLIES = (0.76, 0.78, 0.80, 0.82, 0.84)
CALIBRATION_TEMPS = (0.0, 13.5, 27.0, 56.0, 85.0)
# every 5 mV, so that each assist run and the knee of the sigmas (0.82 V) are among them
OPERATING_SUPPLIES = tuple(round(0.76 + 0.005 * i, 3) for i in range(17))
OPERATING_TEMPS = (0.0, 85.0)
DIE_STEP = 0.25
JITTER = (-1, 0, 1)

ALL_CODES = [(n, b) for n in CODES for b in CODES]
BINS = list(itertools.product(range(SKEW_EDGES + 1), range(SPEED_EDGES + 1)))
DISTANCE = np.array([[abs(a[0] - b[0]) + abs(a[1] - b[1]) for b in BINS] for a in BINS])


# least assist: fewest code steps in all, then less boost, since it lifts VDDA on every access and costs write margin
def assist(code):
    return code[0] + code[1], code[1]


RANK = np.array([sorted(ALL_CODES, key=assist).index(code) for code in ALL_CODES])
STEPS = np.array([sum(code) for code in ALL_CODES], dtype=float)
BOOST_STEPS = np.array([code[1] for code in ALL_CODES], dtype=float)

# starting edges of the search: skew in 1/128, speed in counts
STARTS = [((100, 116, 134, 160), (60, 102, 142, 200)), ((100, 112, 140, 170), (60, 102, 142, 200)),
          ((90, 110, 125, 140), (70, 100, 125, 145))]


def triangle_weights(x, y):
    """Weights of the five corners at (x, y), linear over the triangle of tt and the two
    vertices on that side of the square."""
    if not (-1 - 1e-9 <= x <= 1 + 1e-9 and -1 - 1e-9 <= y <= 1 + 1e-9):
        raise ModelError(f"die ({x}, {y}) outside the process square")
    if x >= abs(y):
        pair = ("ff", "fs")
    elif y >= abs(x):
        pair = ("ff", "sf")
    elif -x >= abs(y):
        pair = ("sf", "ss")
    else:
        pair = ("ss", "fs")
    a, b = (np.array(PROCESSES[name]) for name in pair)
    u, v = np.linalg.solve(np.column_stack([a, b]), [x, y])
    weights = {name: 0.0 for name in PROCESSES}
    weights["tt"] = 1 - u - v
    weights[pair[0]] += u
    weights[pair[1]] += v
    return weights


def dies(step=DIE_STEP):
    count = round(2 / step)
    axis = [-1 + i * step for i in range(count + 1)]
    return [(x, y) for x in axis for y in axis]


def read_rings(path):
    """Ring counts of each process at each calibration supply and temperature."""
    counts = {}
    try:
        rows = list(csv.DictReader(Path(path).open()))
    except OSError as failure:
        raise ModelError(f"ring counts: {failure}") from None
    for row in rows:
        try:
            key = (row["process"], float(row["vdd_v"]), float(row["temp_c"]))
            counts[key] = (int(row["count_n"]), int(row["count_p"]))
        except (KeyError, ValueError, TypeError):
            raise ModelError(f"ring counts: bad row {row}") from None
    if not counts:
        raise ModelError(f"ring counts: no rows in {path}")
    supplies = sorted({k[1] for k in counts})
    temps = sorted({k[2] for k in counts})
    for process in PROCESSES:
        for vdd, temp in itertools.product(supplies, temps):
            if (process, vdd, temp) not in counts:
                raise ModelError(f"ring counts: no {process} at {vdd} V, {temp} C")
    if supplies[0] > CALIBRATION_SUPPLIES[0] or supplies[-1] < CALIBRATION_SUPPLIES[-1] or \
            temps[0] > CALIBRATION_TEMPS[0] or temps[-1] < CALIBRATION_TEMPS[-1]:
        raise ModelError("ring counts do not span the calibration range")
    return counts, supplies, temps


def process_counts(rings, process, vdd, temp):
    """Counts drawn straight between the simulated supplies and temperatures (real numbers)."""
    counts, supplies, temps = rings

    def along(values, x):
        i = max(0, min(len(values) - 2, int(np.searchsorted(values, x)) - 1))
        return i, (x - values[i]) / (values[i + 1] - values[i])

    i, a = along(supplies, vdd)
    j, b = along(temps, temp)
    total = np.zeros(2)
    for di, wa in ((0, 1 - a), (1, a)):
        for dj, wb in ((0, 1 - b), (1, b)):
            total += wa * wb * np.array(counts[process, supplies[i + di], temps[j + dj]])
    return total


def read_models(folder):
    """The corner models, one file a corner and temperature: {(process, temp): model}."""
    models = {}
    for path in sorted(Path(folder).glob("*.json")):
        model = from_json(path.read_text())
        if model.corner not in CORNER_PROCESS:
            raise ModelError(f"{path}: unknown corner {model.corner}")
        models[CORNER_PROCESS[model.corner], float(model.temp)] = model
    for process, temp in itertools.product(PROCESSES, OPERATING_TEMPS):
        if (process, temp) not in models:
            raise ModelError(f"no model of {process} at {temp:g} C in {folder}")
    return models


def corner_slacks(models):
    """slack[process][code] = the smallest margin above its limit over the operating supplies
    and temperatures, in volts, for each kind apart: {process: array(codes, kinds)}."""
    found = {}
    for process in PROCESSES:
        table = np.full((len(ALL_CODES), len(KINDS)), np.inf)
        for temp, vdd in itertools.product(OPERATING_TEMPS, OPERATING_SUPPLIES):
            model = models[process, temp]
            for c, (n, b) in enumerate(ALL_CODES):
                for k, kind in enumerate(KINDS):
                    table[c, k] = min(table[c, k], model.margin(kind, vdd, n, b) - LIMITS[kind])
        found[process] = table
    return found


def die_slacks(corner, die_list):
    """Worst slack of each die for each code: array(dies, codes). Each margin is drawn
    between the corners on its own, and the worst taken after."""
    slacks = []
    for x, y in die_list:
        weights = triangle_weights(x, y)
        table = sum(w * corner[p] for p, w in weights.items())
        slacks.append(table.min(axis=1))
    return np.array(slacks)


def least_assist(slacks):
    """The code with the least assist whose slack is at or above zero; None if there is none."""
    good = [code for c, code in enumerate(ALL_CODES) if slacks[c] >= 0]
    return min(good, key=assist) if good else None


def die_pairs(rings, die_list):
    """For each die, every count pair it can give: {die index: set of (count_n, count_p)}."""
    found = {}
    for index, (x, y) in enumerate(die_list):
        weights = triangle_weights(x, y)
        pairs = set()
        for vdd, temp in itertools.product(CALIBRATION_SUPPLIES, CALIBRATION_TEMPS):
            count = sum(w * process_counts(rings, p, vdd, temp) for p, w in weights.items())
            base_n, base_p = (int(round(c)) for c in count)
            for dn, dp in itertools.product(JITTER, JITTER):
                n, p = base_n + dn, base_p + dp
                if 0 <= n <= COUNT_MAX and 0 < p <= COUNT_MAX:
                    pairs.add((n, p))
        found[index] = pairs
    return found


def corner_pairs(rings, calibrations=None):
    """The jittered count pairs of each corner die at each calibration, by default every one
    of the calibration grid: {process: [set]}."""
    if calibrations is None:
        grid = list(itertools.product(CALIBRATION_SUPPLIES, CALIBRATION_TEMPS))
        calibrations = {process: grid for process in PROCESSES}
    found = {}
    for process, points in calibrations.items():
        found[process] = []
        for vdd, temp in points:
            n, p = (int(round(c)) for c in process_counts(rings, process, vdd, temp))
            found[process].append({(n + dn, p + dp) for dn, dp in itertools.product(JITTER, JITTER)})
    return found


def bin_of(pair, skew_edges, speed_edges):
    n, p = pair
    skew = sum(128 * n >= edge * p for edge in skew_edges)
    speed = sum(n + p >= edge for edge in speed_edges)
    return skew, speed


def bin_indices(count_n, count_p, skew_edges, speed_edges):
    """bin_of for arrays of pairs, as an index into BINS."""
    skew = (128 * count_n[..., None] >= np.asarray(skew_edges) * count_p[..., None]).sum(axis=-1)
    speed = ((count_n + count_p)[..., None] >= np.asarray(speed_edges)).sum(axis=-1)
    return skew * (SPEED_EDGES + 1) + speed


@dataclass
class Layout:
    """Every count pair of every die, and the corner dies' jittered calibrations, as arrays."""
    count_n: np.ndarray
    count_p: np.ndarray
    die: np.ndarray           # the die of each pair
    per_die: np.ndarray       # pairs of each die
    corner_n: np.ndarray      # (calibrations, 9)
    corner_p: np.ndarray


def layout(pairs, corners):
    flat = [(index, n, p) for index, found in sorted(pairs.items()) for n, p in sorted(found)]
    if not flat:
        raise ModelError("no die gives a count pair")
    die, count_n, count_p = (np.array(column) for column in zip(*flat))
    per_die = np.bincount(die, minlength=len(pairs)).astype(float)
    if (per_die == 0).any():
        raise ModelError(f"dies {list(np.flatnonzero(per_die == 0))} give no count pair")
    sets = [sorted(found) for calibrations in corners.values() for found in calibrations]
    corner = np.array(sets, dtype=int).reshape(len(sets), len(JITTER) ** 2, 2)
    return Layout(count_n, count_p, die, per_die, corner[..., 0], corner[..., 1])


@dataclass
class Result:
    skew_edges: tuple
    speed_edges: tuple
    codes: dict                # (skew, speed) -> (nbl, bst)
    worst: dict                # (skew, speed) -> worst slack of the bin's dies with its code, V
    steps: float = 0.0         # code steps over the dies, each die's mean over its count pairs
    boost_steps: float = 0.0   # the boost's share of them
    straddles: int = 0         # corner calibrations whose one-count neighbours get unequal codes
    near_edges: int = 0        # corner calibrations whose one-count neighbours cross any edge

    @property
    def worst_slack(self):
        return min(self.worst.values())


def choose(lowest):
    """Index of the code for each bin, from the lowest slack of the bin's dies with each code
    (array(bins, codes)): the least assist that holds them all, or where none does, the largest
    lowest slack (less assist among equals)."""
    held = lowest >= 0
    picks = np.argmin(np.where(held, RANK, len(RANK)), axis=1)
    for index in np.flatnonzero(~held.any(axis=1)):
        picks[index] = max(range(len(ALL_CODES)), key=lambda c: (lowest[index, c], -RANK[c]))
    return picks


def assign(skew_edges, speed_edges, dies_layout, slacks):
    """Codes for every bin under given edges, each the least assist that holds every die that
    can land in the bin (slacks: array(dies, codes))."""
    where = bin_indices(dies_layout.count_n, dies_layout.count_p, skew_edges, speed_edges)
    members = np.zeros((len(BINS), len(slacks)), dtype=bool)
    members[where, dies_layout.die] = True
    filled = members.any(axis=1)
    # an empty bin serves a die beyond the modelled square: it takes the dies of the nearest
    # filled bins
    for index in np.flatnonzero(~filled):
        distance = np.where(filled, DISTANCE[index], np.iinfo(int).max)
        members[index] = members[distance == distance.min()].any(axis=0)
    lowest = np.where(members[:, :, None], slacks[None, :, :], np.inf).min(axis=1)
    picks = choose(lowest)
    codes = {bin_: ALL_CODES[picks[index]] for index, bin_ in enumerate(BINS)}
    worst = {bin_: float(lowest[index, picks[index]]) for index, bin_ in enumerate(BINS)}

    given = picks[where]
    steps = np.bincount(dies_layout.die, weights=STEPS[given], minlength=len(slacks)) / dies_layout.per_die
    boosts = np.bincount(dies_layout.die, weights=BOOST_STEPS[given], minlength=len(slacks)) / dies_layout.per_die
    corner = bin_indices(dies_layout.corner_n, dies_layout.corner_p, skew_edges, speed_edges)
    words = picks[corner]
    straddles = int((words.min(axis=1) != words.max(axis=1)).sum())
    near_edges = int((corner.min(axis=1) != corner.max(axis=1)).sum())
    return Result(tuple(skew_edges), tuple(speed_edges), codes, worst, float(steps.sum()), float(boosts.sum()),
                  straddles, near_edges)


def score(result):
    """Every die held first, then the least assist over the dies, their worst slack (to the
    millivolt), the corner dies one code at every calibration, and last clear of any edge."""
    return (min(result.worst_slack, 0.0), -round(result.steps, 6), -round(result.boost_steps, 6),
            round(result.worst_slack, 3), -result.straddles, -result.near_edges)


def search(dies_layout, slacks, start_skew, start_speed, passes=3):
    """Coordinate search over the eight edges, each kept strictly rising."""
    edges = [list(start_skew), list(start_speed)]
    best = assign(edges[0], edges[1], dies_layout, slacks)
    ranges = [(64, 255), (40, 255)]
    for _ in range(passes):
        moved = False
        for axis in (0, 1):
            for i in range(len(edges[axis])):
                low = edges[axis][i - 1] + 1 if i else ranges[axis][0]
                high = edges[axis][i + 1] - 1 if i + 1 < len(edges[axis]) else ranges[axis][1]
                for value in range(low, high + 1):
                    if value == edges[axis][i]:
                        continue
                    trial = [list(edges[0]), list(edges[1])]
                    trial[axis][i] = value
                    result = assign(trial[0], trial[1], dies_layout, slacks)
                    if score(result) > score(best):
                        best, edges, moved = result, trial, True
        if not moved:
            break
    return best


def build(models, rings, step=DIE_STEP, passes=3):
    """The table for corner models {(process, temp): model} and ring counts (read_rings)."""
    die_list = dies(step)
    slacks = die_slacks(corner_slacks(models), die_list)
    dies_layout = layout(die_pairs(rings, die_list), corner_pairs(rings))
    # a coordinate search stops where two neighbouring edges block each other, so it starts
    # from a few spreads of the edges and keeps the best
    found = [search(dies_layout, slacks, skew, speed, passes) for skew, speed in STARTS]
    return max(found, key=score)


def generate(models_folder, rings_path, passes=3):
    return build(read_models(models_folder), read_rings(rings_path), passes=passes)


def corner_words(table, rings):
    """The codes that the table gives each corner die at every calibration: {process: set}."""
    return {process: {table.lookup(*pair) for found in sets for pair in found}
            for process, sets in corner_pairs(rings).items()}


def render(result, source):
    """The table in $readmemh form, with the generator's header."""
    lines = [
        "// AGOLA start-up code table, read by agola_startup.sv ($readmemh) and agola/codes.py.",
        "//",
        "// Generated by model/table.py (make code-table) from the margin model's corner files",
        f"// and ring counts in {source}; do not edit by hand.",
        "// Each count pair has the least assist that holds every margin at its limit (mean - 3 sigma,",
        "// 0.76 to 0.84 V, 0 to 85 C) for every die able to give those counts when calibrated anywhere",
        "// in the same ranges. Least assist is the fewest code steps in all, then the least boost.",
        "// The edges give the least assist over the dies, then the largest worst slack, then the",
        "// fewest corner-die calibrations within one count of another code, or of any edge.",
        f"// Worst slack over the table: {1e3 * result.worst_slack:.1f} mV above the margin limits.",
        "//",
        "// Skew bin = number of skew edges E with 128 * count_n >= E * count_p.",
        "// Speed bin = number of speed edges S with count_n + count_p >= S.",
        "// Grid entry at 8 + 5 * skew + speed, as NBL_CODE in bits 5:4 and BST_CODE in bits 1:0.",
        "",
        "// skew edges, ratio count_n/count_p in 1/128 ("
        + ", ".join(f"{e / 128:.3f}" for e in result.skew_edges) + ")",
        f"@{SKEW_AT:02X} " + " ".join(f"{e:02X}" for e in result.skew_edges),
        "",
        "// speed edges on count_n + count_p (" + ", ".join(str(e) for e in result.speed_edges) + ")",
        f"@{SPEED_AT:02X} " + " ".join(f"{e:02X}" for e in result.speed_edges),
        "",
        "// grid, one skew bin a line; worst slack of each bin in mV after //",
    ]
    for skew in range(SKEW_EDGES + 1):
        words = [result.codes[skew, speed][0] << 4 | result.codes[skew, speed][1] for speed in range(SPEED_EDGES + 1)]
        slack = " ".join(f"{1e3 * result.worst[skew, speed]:6.1f}" for speed in range(SPEED_EDGES + 1))
        lines.append(f"@{GRID_AT + 5 * skew:02X} " + " ".join(f"{w:02X}" for w in words) + f"    // {slack}")
    return "\n".join(lines) + "\n"


def as_table(result):
    grid = tuple(result.codes[s, p][0] << 4 | result.codes[s, p][1]
                 for s in range(SKEW_EDGES + 1) for p in range(SPEED_EDGES + 1))
    return Table(result.skew_edges, result.speed_edges, grid)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("models", help="folder of corner model files")
    parser.add_argument("rings", help="ring counts, csv")
    parser.add_argument("--out", default="rtl/code_table.txt")
    args = parser.parse_args(argv)
    try:
        result = generate(args.models, args.rings)
        words = corner_words(as_table(result), read_rings(args.rings))
    except ModelError as failure:
        print(f"table: {failure}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(result, f"{args.models} and {args.rings}"))
    print(f"table: worst slack {1e3 * result.worst_slack:.1f} mV, {result.steps:.2f} code steps over the dies; "
          f"of the corner calibrations, {result.straddles} one count from another code and {result.near_edges} "
          "from an edge")
    for process, found in words.items():
        print(f"table: {process} die gets " + ", ".join(f"NBL {n} boost {b}" for n, b in sorted(found)))
    return 0 if result.worst_slack >= 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
