#!/usr/bin/env python3
"""Checkerboard pattern on the whole macro at the bench's corner, after the code emulation."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agola import codes, macro, ngspice, pattern
from agola.stimulus import PERIOD, Waves

RELEASE_CYCLES = 2          # RST_N low for the first two cycles
SUPPLY_MIN = 0.76           # bottom of the specified supply range


def timeline(ready_cycles):
    """Edge times: first rising CLK, RST_N release, READY, first access."""
    first_edge = PERIOD / 2
    release = first_edge + (RELEASE_CYCLES - 0.5) * PERIOD
    ready_edge = RELEASE_CYCLES + ready_cycles
    return first_edge, release, ready_edge, ready_edge + 1


def waves(vdd, found):
    first_edge, release, ready_edge, first_access = timeline(found.ready_cycles)
    edge = lambda k: first_edge + k * PERIOD
    w = Waves(vdd)
    sequence = pattern.accesses()
    # CLK pauses during the calibration window: the start-up logic that counts those edges is
    # not simulated here, and the macro would only latch idle inputs on them (56 time points a
    # cycle, a tenth of the run).
    w.clock("clk", first_edge, RELEASE_CYCLES + 1)
    w.clock("clk", edge(ready_edge - 1), first_access + len(sequence) + 1 - (ready_edge - 1))
    w.set("rst_n", release, 1)

    # start-up logic outputs, as the code emulation gives them, on the edge where the RTL sets them
    w.set("nbl_c0", edge(ready_edge) + 0.5e-9, found.nbl & 1)
    w.set("nbl_c1", edge(ready_edge) + 0.5e-9, found.nbl >> 1 & 1)
    w.set("bst_c0", edge(ready_edge) + 0.5e-9, found.bst & 1)
    w.set("bst_c1", edge(ready_edge) + 0.5e-9, found.bst >> 1 & 1)
    w.set("readyi", edge(ready_edge) + 0.5e-9, 1)

    # RO_EN stays low: the rings ran in the code emulation at this corner, and a microsecond
    # of their oscillation here would cost minutes and carry nothing that the pattern checks.

    # Inputs change at the falling edge before the access. The first access's strobe is already
    # latched at the READY edge, so the macro must hold it over to the next edge.
    for index, access in enumerate(sequence):
        t = edge(first_access + index - (index == 0)) - PERIOD / 2
        w.set("rd", t, 0 if access.write else 1)
        w.set("wr", t, 1 if access.write else 0)
        for bit in range(6):
            w.set(f"a{bit}", t, access.address >> bit & 1)
        if access.write:
            for bit in range(4):
                w.set(f"d{bit}", t, access.data >> bit & 1)
    end_inputs = edge(first_access + len(sequence)) - PERIOD / 2
    w.set("rd", end_inputs, 0)
    w.set("wr", end_inputs, 0)
    return w, edge, first_access


def deck(env, found):
    vdd = env["vdd"]
    w, edge, first_access = waves(vdd, found)
    sequence = pattern.accesses()
    stop = edge(first_access + len(sequence)) + 2e-9
    half = vdd / 2
    lines = macro.head(env, "AGOLA checkerboard pattern", w, pattern.initial_cells())
    meas = []
    for index, access in enumerate(sequence):
        if access.write:
            continue
        t = edge(first_access + index)
        for bit in range(4):
            meas.append(f".meas tran r{index}_{bit} find v(Q{bit}) at={t + PERIOD - 2e-9:.4e}")
        if index in pattern.toggling_reads():
            for bit in range(4):
                meas.append(f".meas tran t{index}_{bit} trig v(xdut.wl{access.row}) val={half:g} rise=1 td={t:.4e}"
                            f" targ v(xdut.qi{bit}) val={half:g} cross=1 td={t:.4e}")
    meas += macro.cell_measures(stop - 1e-9)
    meas += macro.saves([f"v(xdut.qi{b})" for b in range(4)] + [f"v(xdut.wl{r})" for r in range(16)])
    start, end = edge(first_access), edge(first_access + len(sequence))
    meas.append(f".meas tran q_supply integ i(VDD) from={start:.4e} to={end:.4e}")
    return macro.decks(lines + meas, stop), len(sequence)


def main():
    env = ngspice.environment()
    found = codes.emulate(env["dir"])
    print(f"nbl_code = {found.nbl}")
    print(f"bst_code = {found.bst}")
    decks, count = deck(env, found)
    # Below the specified supply (the 0.7 V stretch row) a run that stops is not run again with
    # tighter steps: it would cost another hour of CI for a row that gates nothing.
    if env["vdd"] < SUPPLY_MIN - 1e-9:
        decks = decks[:1]
    log = ngspice.run_either(decks, env["dir"], "pattern", minutes=90)
    sequence = pattern.accesses()
    names = [f"r{i}_{b}" for i, a in enumerate(sequence) if not a.write for b in range(4)]
    names += macro.cell_names()
    names += ["q_supply"]
    values = ngspice.measures(log, names)
    reads = {i: [values[f"r{i}_{b}"] for b in range(4)] for i, a in enumerate(sequence) if not a.write}
    cells = macro.cell_levels(values)
    fails = pattern.fails(reads, cells, env["vdd"])
    print(f"fails = {fails}")
    energy = -values["q_supply"] * env["vdd"] / count
    print(f"energy_pj = {energy * 1e12:.4f}")
    if fails == 0:
        timing = ngspice.measures(log, [f"t{i}_{b}" for i in pattern.toggling_reads() for b in range(4)])
        worst = pattern.worst_access({key: value for key, value in timing.items()})
        print(f"t_access_ns = {worst * 1e9:.4f}")


if __name__ == "__main__":
    main()
