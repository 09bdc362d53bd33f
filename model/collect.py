"""Gathers the ring counts and corner models of `make code-table` into model/data (generated files)."""
import csv
import itertools
import json
import re
import sys
from pathlib import Path

from model.margins import ModelError, from_json
from model.table import CORNER_PROCESS, OPERATING_TEMPS

# the ring grid of make code-table
RING_SUPPLIES = (0.76, 0.80, 0.84)
RING_TEMPS = (0.0, 27.0, 85.0)


def run_conditions(folder):
    """Corner, supply and temperature of one run folder, from the header that signoff wrote."""
    text = (folder / "header.spice").read_text()
    corner = text.split()[1]
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M)
    if corner not in CORNER_PROCESS or not temp or not vdd:
        raise ModelError(f"{folder}: header without corner, temperature or supply")
    return corner, float(vdd.group(1)), float(temp.group(1))


def rings(runs, out):
    rows = []
    for folder in sorted((runs / "spec" / "rings").iterdir()):
        corner, vdd, temp = run_conditions(folder)
        log = (folder / "command.log").read_text()
        counts = [re.findall(rf"^{name} = (\d+)$", log, re.M) for name in ("count_n", "count_p")]
        if any(len(found) != 1 for found in counts):
            raise ModelError(f"{folder}: no counts in its log")
        rows.append((CORNER_PROCESS[corner], vdd, temp, int(counts[0][0]), int(counts[1][0])))
    expected = itertools.product(CORNER_PROCESS.values(), RING_SUPPLIES, RING_TEMPS)
    complete("ring runs", [row[:3] for row in rows], list(expected))
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["process", "vdd_v", "temp_c", "count_n", "count_p"])
        writer.writerows(sorted(rows))


def complete(what, found, expected):
    """Each expected condition exactly once, and nothing else."""
    missing = sorted(set(expected) - set(found))
    extra = sorted(set(found) - set(expected))
    twice = sorted({key for key in found if found.count(key) > 1})
    if missing or extra or twice:
        raise ModelError(f"{what}: missing {missing}, unexpected {extra}, repeated {twice}")


def models(runs, out):
    found = {}
    for folder in sorted((runs / "spec" / "model").iterdir()):
        corner, _, temp = run_conditions(folder)
        model = from_json((folder / "model_fit.json").read_text())
        model.extra["generated"] = f"by model/collect.py (make code-table) from the model bench at {corner}, {temp:g} C"
        found.setdefault((corner, temp), []).append(model)
    complete("model runs", [key for key, fits in found.items() for _ in fits],
             [(corner, temp) for corner in CORNER_PROCESS for temp in OPERATING_TEMPS])
    for (corner, temp), (model,) in found.items():
        (out / f"{corner}_{temp:g}C.json").write_text(json.dumps(json.loads(model.to_json()), indent=1) + "\n")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.collect RINGS_RUNS MODEL_RUNS", file=sys.stderr)
        return 2
    out = Path(__file__).resolve().parent / "data"
    out.mkdir(exist_ok=True)
    try:
        rings(Path(argv[1]), out / "rings.csv")
        models(Path(argv[2]), out)
    except (ModelError, OSError) as failure:
        print(f"collect: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
