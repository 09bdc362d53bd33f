"""The start-up code table, generated from the margin model by one rule."""
import csv
import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agola.codes import COUNT_MAX, GRID_AT, SKEW_AT, SKEW_EDGES, SPEED_AT, SPEED_EDGES, Table
from model.margins import CODES, KINDS, LIMITS, ModelError, from_json

PROCESSES = {"tt": (0.0, 0.0), "ss": (-1.0, -1.0), "ff": (1.0, 1.0), "sf": (-1.0, 1.0), "fs": (1.0, -1.0)}
CORNER_PROCESS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff", "sf_cold": "sf", "fs_hot": "fs"}

CALIBRATION_SUPPLIES = (0.76, 0.78, 0.80, 0.82, 0.84)
CALIBRATION_TEMPS = (0.0, 13.5, 27.0, 56.0, 85.0)
OPERATING_SUPPLIES = (0.76, 0.80, 0.84)
OPERATING_TEMPS = (0.0, 85.0)
DIE_STEP = 0.25
JITTER = (-1, 0, 1)

# Assist that buys less than this much worst slack is not taken: it is below what the fits
# resolve (their largest residuals are 6 to 14 mV) and costs energy at every access.
WORTH = 0.005

# where the specification's rows calibrate each corner die, in CI: supply and temperature
CI_CALIBRATIONS = {"tt": [(0.80, 27.0), (0.76, 27.0), (0.76, 85.0)], "ss": [(0.76, 0.0), (0.76, 85.0)],
                   "ff": [(0.84, 85.0), (0.76, 85.0)], "sf": [(0.76, 0.0), (0.76, 85.0)], "fs": [(0.76, 85.0)]}

ALL_CODES = [(n, b) for n in CODES for b in CODES]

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


def corner_pairs(rings, calibrations):
    """The jittered count pairs of each corner die at the given calibrations: {process: [set]}."""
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


@dataclass
class Result:
    skew_edges: tuple
    speed_edges: tuple
    codes: dict           # (skew, speed) -> (nbl, bst)
    worst: dict           # (skew, speed) -> worst slack of the bin's dies with its code, V
    lower: dict           # (skew, speed) -> least-assist bound
    straddles: int        # CI corner pairs whose one-count neighbours cross an edge
    all_straddles: int    # the same over every corner calibration
    mean_slack: float = 0.0   # mean over the dies of the worst slack that each can meet, V

    @property
    def worst_slack(self):
        return min(self.worst.values())


def least_assist(slacks):
    """The code with the least assist (fewest steps in all, then less NBL) whose slack is at
    or above zero; None if there is none."""
    good = [code for c, code in enumerate(ALL_CODES) if slacks[c] >= 0]
    return min(good, key=lambda code: (code[0] + code[1], code[0])) if good else None


def assign(skew_edges, speed_edges, pairs, slacks, ci, every):
    """Codes for every bin under given edges. Of the codes that cover every die that can land
    in a bin (slack at or above zero) and lie at or above the least assist that one of those
    dies needs, the bin gets the one with the largest mean slack over its dies, or the least
    assist within WORTH of it. Where no code covers them all, the largest worst slack."""
    members = {}
    for index, found in pairs.items():
        for pair in found:
            members.setdefault(bin_of(pair, skew_edges, speed_edges), set()).add(index)
    bins = list(itertools.product(range(SKEW_EDGES + 1), range(SPEED_EDGES + 1)))
    filled = {b: sorted(m) for b, m in members.items()}
    codes, worst, lower = {}, {}, {}
    for b in bins:
        dies_in = filled.get(b)
        if not dies_in:
            # an empty bin serves a die beyond the modelled square: it takes the dies of the
            # nearest filled bins
            distance = min(abs(b[0] - f[0]) + abs(b[1] - f[1]) for f in filled)
            dies_in = sorted({d for f, m in filled.items() if abs(b[0] - f[0]) + abs(b[1] - f[1]) == distance
                              for d in m})
        block = slacks[dies_in]
        bounds = [least_assist(row) for row in block]
        floor = (max((x[0] for x in bounds if x), default=0), max((x[1] for x in bounds if x), default=0))
        allowed = [c for c, code in enumerate(ALL_CODES) if code[0] >= floor[0] and code[1] >= floor[1]]
        lowest = block[:, allowed].min(axis=0)
        covering = [i for i in range(len(allowed)) if lowest[i] >= 0]
        if covering:
            scores = block[:, allowed].mean(axis=0)
            candidates = covering
        else:
            scores, candidates = lowest, range(len(allowed))
        best = max(scores[i] for i in candidates)
        enough = [i for i in candidates if scores[i] >= best - WORTH]
        pick = min(enough, key=lambda i: (sum(ALL_CODES[allowed[i]]), -scores[i]))
        codes[b], worst[b], lower[b] = ALL_CODES[allowed[pick]], float(lowest[pick]), floor

    def crossing(sets):
        return sum(len({bin_of(pair, skew_edges, speed_edges) for pair in found}) > 1 for found in sets)

    straddles = sum(crossing(sets) for sets in ci.values())
    all_straddles = sum(crossing(sets) for sets in every.values())
    met = [min(slacks[index, ALL_CODES.index(codes[bin_of(pair, skew_edges, speed_edges)])] for pair in found)
           for index, found in pairs.items()]
    return Result(tuple(skew_edges), tuple(speed_edges), codes, worst, lower, straddles, all_straddles,
                  float(np.mean(met)) if met else 0.0)


def score(result):
    """Every die covered first, then the CI corners clear of the edges, then the mean slack of
    the dies (to the millivolt), their worst slack, and every corner calibration clear of the
    edges. Without the mean, a table of one code everywhere has no edges in the way and the
    same worst slack, since the worst die gains nothing from any code."""
    return (min(result.worst_slack, 0.0), -result.straddles, round(result.mean_slack, 3),
            round(result.worst_slack, 3), -result.all_straddles)


def search(pairs, slacks, ci, every, start_skew, start_speed, passes=3):
    """Coordinate search over the eight edges, each kept strictly rising."""
    edges = [list(start_skew), list(start_speed)]
    best = assign(edges[0], edges[1], pairs, slacks, ci, every)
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
                    result = assign(trial[0], trial[1], pairs, slacks, ci, every)
                    if score(result) > score(best):
                        best, edges, moved = result, trial, True
        if not moved:
            break
    return best


def generate(models_folder, rings_path, passes=3):
    models = read_models(models_folder)
    rings = read_rings(rings_path)
    die_list = dies()
    slacks = die_slacks(corner_slacks(models), die_list)
    pairs = die_pairs(rings, die_list)
    every = corner_pairs(rings, {p: list(itertools.product(rings[1], rings[2])) for p in PROCESSES})
    ci = corner_pairs(rings, CI_CALIBRATIONS)
    # a coordinate search stops where two neighbouring edges block each other, so it starts
    # from a few spreads of the edges and keeps the best
    found = [search(pairs, slacks, ci, every, skew, speed, passes) for skew, speed in STARTS]
    return max(found, key=score)


def render(result, source):
    """The table in $readmemh form, with the generator's header."""
    lines = [
        "// AGOLA start-up code table, read by agola_startup.sv ($readmemh) and agola/codes.py.",
        "//",
        "// Generated by model/table.py (make code-table) from the margin model's corner files",
        f"// and ring counts in {source}; do not edit by hand.",
        "// Each count pair has, of the codes that hold every die able to give those counts (calibrated",
        "// anywhere in 0.76 to 0.84 V and 0 to 85 C and run anywhere in them), the one with the largest",
        "// mean slack over those dies.",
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
    result = generate(args.models, args.rings)
    Path(args.out).write_text(render(result, f"{args.models} and {args.rings}"))
    print(f"table: worst slack {1e3 * result.worst_slack:.1f} mV, {result.straddles} CI calibrations "
          f"and {result.all_straddles} corner calibrations one count from an edge")
    return 0 if result.worst_slack >= 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
