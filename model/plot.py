"""Datasheet plots from the committed margin model (model/data): python3 -m model.plot."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.margins import ModelError, NotMeasured, from_json  # noqa: E402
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
        # an assisted code is drawn only where its level was run
        supplies = SUPPLIES if code == 0 else SUPPLIES[SUPPLIES >= model.assist_supplies[0] - 1e-9]
        mean = [1e3 * model.mean(kind, v, nbl, bst) for v in supplies]
        low = [1e3 * model.margin(kind, v, nbl, bst) for v in supplies]
        line, = axes.plot(supplies, low, label=f"code {code}")
        axes.plot(supplies, mean, ":", color=line.get_color())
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


def vmin_or_none(model, nbl, bst):
    try:
        return model.vmin(nbl, bst)
    except NotMeasured:
        return None


def vmin_plot(models, rings, codes, target):
    """Vmin without assist and with the calibrated codes; a Vmin below the assist runs is left
    out and marked."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=110)
    names = sorted(models)
    none = [vmin_or_none(models[n], 0, 0) for n in names]
    coded = [vmin_or_none(models[n], *calibrated(models[n], rings, codes)) for n in names]
    x = np.arange(len(names))
    for offset, values, label in ((-0.2, none, "no assist"), (0.2, coded, "calibrated codes")):
        heights = [1e3 * v if v is not None else 0.0 for v in values]
        bars = axes.bar(x + offset, heights, 0.4, label=label)
        for bar, value in zip(bars, values):
            if value is None:
                axes.text(bar.get_x() + 0.2, 410, "n.m.", ha="center", fontsize=6, rotation=90)
    known = [v for v in none + coded if v is not None]
    axes.set_xticks(x, [n.replace("_", " ") for n in names], rotation=45, fontsize=7)
    axes.set_ylim(400, 50 * np.ceil(20 * max(known)))
    axes.axhline(450, color="grey", linewidth=0.6)
    axes.set_ylabel("model Vmin (mV)")
    axes.set_title("Cell Vmin, every margin at its limit at mean - 3 sigma\n(450 mV: at or below the lowest run)", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# the corners' own temperatures, and tt at both ends
LEVEL_FILES = ("tt_0C", "tt_85C", "ss_cold_0C", "ff_hot_85C", "sf_cold_0C", "fs_hot_85C")
LEVEL_SUPPLIES = (0.70, 0.76, 0.80, 0.84)


def assist_plot(models, target):
    """NBL level and boost above VDD against code, one panel a corner, one line a supply, as
    the model's block runs gave them with the control's phases."""
    figure, axes = plt.subplots(2, len(LEVEL_FILES), figsize=(11, 4.4), dpi=80, sharey="row")
    codes = range(4)
    for column, name in enumerate(LEVEL_FILES):
        model = models[name]
        for vdd in LEVEL_SUPPLIES:
            if vdd not in model.assist_supplies:
                continue
            at = model.assist_supplies.index(vdd)
            axes[0, column].plot(codes, [1e3 * model.nbl_levels[c][at] for c in codes], "o-", markersize=3,
                                 label=f"{vdd:.2f} V")
            axes[1, column].plot(codes, [1e3 * model.boost_levels[c][at] for c in codes], "o-", markersize=3,
                                 label=f"{vdd:.2f} V")
        axes[0, column].set_title(name.replace("_", " ").replace("0C", "0 C").replace("85C", "85 C"), fontsize=8)
        axes[1, column].set_xlabel("code")
        for row in (0, 1):
            axes[row, column].set_xticks(list(codes))
            axes[row, column].grid(color="0.9")
    axes[0, 0].set_ylabel("NBL held (mV)")
    axes[1, 0].set_ylabel("VDDA - VDD, WL high (mV)")
    axes[1, 0].legend(fontsize=6)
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
    assist_plot(models, DOC / "assist_levels.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
