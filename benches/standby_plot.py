"""Generates doc/standby_current.png from a standby run's folder; needs matplotlib, so CI never runs it."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import standby  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TITLE = re.compile(r"^\* AGOLA standby, (\S+), ([0-9.]+) V, ([-0-9.]+) C$")


def deck_facts(deck):
    """Corner, supply and temperature from the title line, and PD's rise and fall from its source."""
    lines = deck.read_text().splitlines()
    title = TITLE.match(lines[0]) if lines else None
    if not title:
        raise standby.WaveError(f"{deck} has no standby title line")
    source = next((line for line in lines if line.startswith("Vpd ")), None)
    if not source:
        raise standby.WaveError(f"{deck} has no PD source")
    numbers = [float(text) for text in re.search(r"pwl\((.*)\)", source).group(1).split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    high = float(title.group(2)) / 2
    edges = [t1 for (_, v0), (t1, v1) in zip(points, points[1:]) if (v0 > high) != (v1 > high)]
    if len(edges) != 2:
        raise standby.WaveError(f"PD changes {len(edges)} times in {deck}, not twice")
    return title.group(1), float(title.group(2)), float(title.group(3)), edges[0], edges[1]


def netlist_facts(cells):
    """The run's extracted blocks, and which VDDP-good detector its power block holds."""
    text = cells.read_text()
    block = re.search(r"^\.subckt power .*?^\.ends", text, re.M | re.S)
    if not block:
        raise standby.WaveError(f"{cells} holds no power block")
    gated = re.search(r"^XMNG2 VGOOD_s0 PDB VSS VSS", block.group(0), re.M)
    extracted = re.findall(r"^\* (\w+), extracted", text, re.M)
    detector = "detector gated by PD" if gated else "detector not gated"
    return f"power block schematic ({detector}), {', '.join(extracted) or 'no block'} extracted"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the standby bench's run folder (standby.sp, cells.spice, the wave)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "standby_current.png")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corner, vdd, temp, pd_on, pd_off = deck_facts(args.run / "standby.sp")
    times, wave = standby.read_wave(args.run / standby.WAVE, ["i(VDD)", "v(VDDP)"])
    settled = standby.settled_at(times, wave["v(VDDP)"], pd_on, pd_off)
    if settled is None:
        raise standby.WaveError("VDDP never settles in this run")
    current = [-value for value in wave["i(VDD)"]]
    mean = standby.average(times, current, settled, pd_off)
    worst, worst_start = standby.worst_window(times, current, settled, pd_off)

    # from PD rise to just after wake; the spikes are CLK edges, so the mean over each CLK period
    # is drawn over them
    inside = [(t, i, v) for t, i, v in zip(times, current, wave["v(VDDP)"]) if pd_on - 20e-9 <= t <= pd_off + 100e-9]
    shown = [((t - pd_on) * 1e6, max(i * 1e6, 1e-2), v) for t, i, v in inside]
    count = int((pd_off - pd_on) / standby.PERIOD)
    means = [standby.average(times, current, pd_on + k * standby.PERIOD, pd_on + (k + 1) * standby.PERIOD)
             for k in range(count)]

    figure, axis = pyplot.subplots(figsize=(7.0, 3.6), dpi=100)
    axis.semilogy([p[0] for p in shown], [p[1] for p in shown], color="0.75", linewidth=0.5,
                  label="I(VDD), clipped at 10 nA")
    axis.stairs([max(mean * 1e6, 1e-2) for mean in means],
                [k * standby.PERIOD * 1e6 for k in range(count + 1)], color="tab:blue", linewidth=1.0,
                label="I(VDD), mean over each CLK period")
    axis.axvspan((settled - pd_on) * 1e6, (pd_off - pd_on) * 1e6, color="tab:green", alpha=0.08,
                 label=f"VDDP settled: mean {mean * 1e6:.3f} uA")
    axis.hlines(worst * 1e6, (worst_start - pd_on) * 1e6, (worst_start + standby.WINDOW - pd_on) * 1e6,
                color="tab:red", linewidth=2, label=f"worst {standby.WINDOW * 1e9:g} ns window {worst * 1e6:.3f} uA")
    axis.set_xlabel("time after PD rises (us)")
    axis.set_ylabel("supply current (uA)")
    axis.grid(True, which="both", linewidth=0.3)
    other = axis.twinx()
    other.plot([p[0] for p in shown], [p[2] for p in shown], color="tab:orange", linewidth=0.8, label="VDDP")
    other.set_ylabel("VDDP (V)")
    other.set_ylim(0, vdd * 1.05)
    handles = axis.get_legend_handles_labels()
    extra = other.get_legend_handles_labels()
    axis.legend(handles[0] + extra[0], handles[1] + extra[1], loc="upper right", fontsize=7)
    axis.set_title(f"AGOLA power-down current, {corner}, {vdd:g} V, {temp:g} C\n"
                   f"{netlist_facts(args.run / 'cells.spice')}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": "benches/standby_plot.py"})
    print(f"{args.out}: {args.out.stat().st_size} bytes")


if __name__ == "__main__":
    main()
