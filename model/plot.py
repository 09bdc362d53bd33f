"""Datasheet plots from the committed margin model (model/data): python3 -m model.plot."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.margins import ModelError, from_json  # noqa: E402
from agola.codes import read_table  # noqa: E402
from model.table import CORNER_PROCESS, process_counts, read_rings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "model" / "data"
DOC = ROOT / "doc"
SUPPLIES = np.linspace(0.45, 0.92, 95)
SIZE = (4.6, 3.2)

# each corner's own supply, where its die calibrates in the specification's corners
CORNER_VDD = {"tt": 0.80, "ss_cold": 0.76, "ff_hot": 0.84, "sf_cold": 0.76, "fs_hot": 0.76}


def load(name):
    return from_json((DATA / f"{name}.json").read_text())


def margin_plot(model, kind, code_of, points, title, target):
    """Model curves for each code at mean - 3 sigma (solid) and mean (dotted), with the
    transistor runs of the code-0 level as points."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=110)
    for code in range(4):
        nbl, bst = code_of(code)
        mean = [1e3 * model.mean(kind, v, nbl, bst) for v in SUPPLIES]
        low = [1e3 * model.margin(kind, v, nbl, bst) for v in SUPPLIES]
        line, = axes.plot(SUPPLIES, low, label=f"code {code}")
        axes.plot(SUPPLIES, mean, ":", color=line.get_color())
    vdd, value = zip(*points)
    axes.plot(vdd, 1e3 * np.array(value), "ko", markersize=3, label="transistors, no assist")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.axvspan(0.76, 0.84, color="0.92")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("margin (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def calibrated(model, rings, codes):
    counts = process_counts(rings, CORNER_PROCESS[model.corner], CORNER_VDD[model.corner], model.temp)
    return codes.lookup(*(int(round(c)) for c in counts))


def vmin_plot(models, rings, codes, target):
    figure, axes = plt.subplots(figsize=SIZE, dpi=110)
    names = sorted(models)
    none = [models[n].vmin(0, 0) for n in names]
    coded = [models[n].vmin(*calibrated(models[n], rings, codes)) for n in names]
    x = np.arange(len(names))
    axes.bar(x - 0.2, 1e3 * np.array(none), 0.4, label="no assist")
    axes.bar(x + 0.2, 1e3 * np.array(coded), 0.4, label="calibrated codes")
    axes.set_xticks(x, [n.replace("_", " ") for n in names], rotation=45, fontsize=7)
    axes.set_ylim(400, 50 * np.ceil(20 * max(none + coded)))
    axes.axhline(450, color="grey", linewidth=0.6)
    axes.set_ylabel("model Vmin (mV)")
    axes.set_title("Cell Vmin where the worst margin at mean - 3 sigma is zero\n(450 mV: at or below the lowest run)", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    try:
        write = load("sf_cold_0C")
        read = load("fs_hot_85C")
        models = {path.stem: from_json(path.read_text()) for path in sorted(DATA.glob("*.json"))}
        rings = read_rings(DATA / "rings.csv")
        codes = read_table()
    except (ModelError, OSError) as failure:
        print(f"plot: {failure}", file=sys.stderr)
        return 1
    wm_points = [(v, m) for v, level, m in write.extra["points"]["wm"] if level == [0.0, 0.0]]
    rsnm_points = [(v, m) for v, level, m in read.extra["points"]["rsnm"] if level == 0.0]
    margin_plot(write, "wm", lambda c: (c, 0), wm_points,
                "Write margin, sf_cold die at 0 C, by NBL code (boost 0)", DOC / "write_margin.png")
    margin_plot(read, "rsnm", lambda c: (0, c), rsnm_points,
                "Row half-select read SNM, fs_hot die at 85 C, by boost code", DOC / "read_snm.png")
    vmin_plot(models, rings, codes, DOC / "vmin.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
