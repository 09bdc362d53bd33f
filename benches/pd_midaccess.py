#!/usr/bin/env python3
"""PD and RST_N asserted in the middle of reads and writes, with a weak half-selected cell in the row."""
import dataclasses
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agola import codes, macro, ngspice, pattern
from agola.stimulus import LOGIC, PERIOD, LogicWaves

ROW = 5
WORD = ROW << 2                       # column 0 of each group: the interrupted word
WEAK = (ROW, 1)                       # bit 0, column 1: row half-selected in every interruption
PULL_DOWN_SIGMA = 0.0039 / (0.3 * 0.13) ** 0.5   # kit mismatch of a 0.3/0.13 um lv NMOS, V
WEAK_SHIFT = 3 * PULL_DOWN_SIGMA      # about 59 mV

# (kind, access cycle, what is asserted, time after the rising CLK): reads are cut between WL rise
# and SAE, writes after the NBL has fired (fs_hot, 0.76 V: WL at 4.9 ns, SAE 8.6 ns, WE2 8.4 ns)
CUTS = [("read", 6, "pd", 6.5e-9), ("write", 10, "pd", 10e-9),
        ("read", 14, "rst_n", 6.5e-9), ("write", 18, "rst_n", 10e-9)]
NORMAL = [("write", 3, 0xA), ("read", 4, None)]
READY_AT = [2, 9, 13, 17, 21]
CYCLES = 22
BOOST_CODE = 3


def edge(k):
    return PERIOD / 2 + k * PERIOD


def waves(vdd, found):
    w = LogicWaves(vdd)
    w.clock("clk", edge(0), CYCLES)
    w.set("rst_n", edge(1) + PERIOD / 2, 1)

    def ready(k):
        at = edge(k) + 0.5e-9
        for bit, name in ((0, "nbl_c0"), (1, "nbl_c1")):
            w.set(name, at, found.nbl >> bit & 1)
        for bit, name in ((0, "bst_c0"), (1, "bst_c1")):
            w.set(name, at, found.bst >> bit & 1)
        w.set("readyi", at, 1)

    def strobe(kind, k, data):
        t = edge(k) - PERIOD / 2
        w.set("rd" if kind == "read" else "wr", t, 1)
        for bit in range(6):
            w.set(f"a{bit}", t, WORD >> bit & 1)
        if data is not None:
            for bit in range(4):
                w.set(f"d{bit}", t, data >> bit & 1)
        w.set("rd" if kind == "read" else "wr", t + PERIOD, 0)

    ready(READY_AT[0])
    for kind, k, data in NORMAL:
        strobe(kind, k, data)
    for index, (kind, k, pin, delay) in enumerate(CUTS):
        strobe(kind, k, 0x5 if index == 1 else 0xA if kind == "write" else None)
        cut = edge(k) + delay
        w.set(pin, cut, 1 if pin == "pd" else 0)
        w.set(pin, edge(k + 1) + PERIOD / 2, 0 if pin == "pd" else 1)
        # the logic's outputs are already cleared by RSTL_N; its sources follow a cycle later
        for name in LOGIC[:5]:
            w.set(name, edge(k + 1), 0)
        ready(READY_AT[index + 1])
    return w


def weak_array(netlist, folder, value):
    """The array with one cell whose pull-down on its low node has a threshold 3 sigma high. PSP
    takes no threshold shift per instance here, so a source in series with that gate lowers its
    drive by the same amount."""
    text = Path(netlist).read_text()
    cell = re.search(r"^\.subckt bitcell .*?^\.ends", text, re.M | re.S | re.I)
    if not cell:
        raise ngspice.SimulationError(f"no bitcell in {netlist}")
    device, gate = ("XMPD1", "QB") if value == 0 else ("XMPD2", "Q")
    body = cell.group(0).replace(".subckt bitcell ", ".subckt bitcell_weak ", 1)
    line = re.search(rf"^{device} \S+ {gate} .*$", body, re.M)
    if not line:
        raise ngspice.SimulationError(f"no {device} gated by {gate} in the bitcell")
    shifted = line.group(0).replace(f" {gate} ", f" {gate}_SHIFTED ", 1)
    body = body.replace(line.group(0), f"{shifted}\nVshift {gate}_SHIFTED {gate} {-WEAK_SHIFT:.4f}")
    array = (macro.ROOT / "spice/array.spice").read_text()
    row = re.search(r"^\.subckt row .*?^\.ends row", array, re.M | re.S).group(0)
    weak_row = row.replace(".subckt row ", ".subckt row_weak ", 1).replace(".ends row", ".ends row_weak")
    weak_row = re.sub(rf"^(Xc{WEAK[1]} .*) bitcell$", r"\1 bitcell_weak", weak_row, flags=re.M)
    array = re.sub(rf"^(Xr{ROW} .*) row$", r"\1 row_weak", array, flags=re.M)
    path = Path(folder) / "array_weak.spice"
    path.write_text("* array with one weak cell, written by benches/pd_midaccess.py\n"
                    + body + "\n\n" + weak_row + "\n\n" + array)
    return path


def count_disturbed(levels, expected, skipped):
    """Cells whose q - qb disagrees with the value they should hold, the skipped word aside."""
    missing = set(expected) - set(levels)
    if missing:
        raise ValueError(f"no level for {len(missing)} cells")
    return sum((levels[cell] > 0) != bool(want) for cell, want in expected.items() if cell not in skipped)


def worst_droop(before, lowest):
    if not before or len(before) != len(lowest):
        raise ValueError("one level before and one minimum for each access")
    return max(b - m for b, m in zip(before, lowest))


def main():
    env = ngspice.environment()
    vdd, half = env["vdd"], env["vdd"] / 2
    # The boost runs at its deepest code whatever the table gives: the hold that keeps it up until
    # every wordline is low must serve any table, and with code 0 there would be no boost to lose.
    found = dataclasses.replace(codes.emulate(env["dir"]), bst=BOOST_CODE)
    print(f"nbl_code = {found.nbl}")
    print(f"bst_code = {found.bst}")
    cells = pattern.initial_cells()
    w = waves(vdd, found)
    lines = macro.head(env, "AGOLA PD and RST_N mid-access", w, cells)
    array = weak_array(env["netlist"], env["dir"], cells[WEAK])
    lines = [line.replace(str(macro.ROOT / "spice/array.spice"), str(array)) for line in lines]
    stop = edge(READY_AT[-1]) + 5e-9
    wl = f"v(xdut.wl{ROW})"

    meas = []
    for index, (kind, k, data) in enumerate(NORMAL):
        meas.append(f".meas tran vddp_before{index} find v(vddp) at={edge(k) - 0.5e-9:.4e}")
        meas.append(f".meas tran vddp_min{index} min v(vddp) from={edge(k):.4e} to={edge(k) + PERIOD / 2:.4e}")
    for index, (kind, k, pin, delay) in enumerate(CUTS):
        # the boost has dropped once VDDA is within 20 mV of VDD again
        cut = edge(k) + delay
        meas.append(f".meas tran boost_drop{index} when v(xdut.vdda)={vdd + 0.02:g} fall=1 td={cut:.4e}")
        meas.append(f".meas tran wl_at_drop{index} find {wl} when v(xdut.vdda)={vdd + 0.02:g} fall=1 td={cut:.4e}")
        meas.append(f".meas tran wl_low{index} when {wl}={0.1 * vdd:g} fall=1 td={cut:.4e}")
    meas += macro.cell_measures(stop - 1e-9)
    meas += macro.saves([wl, "v(xdut.vdda)", "v(vddp)"])
    log = ngspice.run_either(macro.decks(lines + meas, stop, w), env["dir"], "pd_midaccess", minutes=80)

    names = [f"{n}{i}" for i in range(len(NORMAL)) for n in ("vddp_before", "vddp_min")]
    names += [f"{n}{i}" for i in range(len(CUTS)) for n in ("boost_drop", "wl_at_drop", "wl_low")]
    values = ngspice.measures(log, names + macro.cell_names())
    levels = macro.cell_levels(values)
    disturbed = count_disturbed(levels, cells, {pattern.cell_of(WORD, bit) for bit in range(4)})
    droop = worst_droop([values[f"vddp_before{i}"] for i in range(len(NORMAL))],
                        [values[f"vddp_min{i}"] for i in range(len(NORMAL))])
    for index, (kind, k, pin, delay) in enumerate(CUTS):
        lead = values[f"boost_drop{index}"] - values[f"wl_low{index}"]
        print(f"{pin}_{kind}_wl_low_before_boost_ns = {lead * 1e9:.3f}")
    print(f"weak_cell_level_mv = {levels[WEAK] * 1e3:.1f}")
    print(f"wl_high_at_boost_drop_mv = {max(values[f'wl_at_drop{i}'] for i in range(len(CUTS))) * 1e3:.1f}")
    print(f"vddp_droop_mv = {droop * 1e3:.1f}")
    print(f"disturbed = {disturbed}")
    print(f"cpu_s = {ngspice.accounting(log)['seconds']:.1f}")


if __name__ == "__main__":
    main()
