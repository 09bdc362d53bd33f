#!/usr/bin/env python3
"""Four bits written on one NBL line under mismatch on the boosted array supply, calibrated codes and NBL code 0."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agola import codes, column, ngspice, phases  # noqa: E402
from rsnm import IDLE_CELLS, idle_cells, vdda_load  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 0.2
ROWS = 4
BITS = 4
DATA = (0, 1, 0, 1)
ARRAY_CELLS = 256

# The deck's time 0 is the rising CLK less START; every edge is the control's phase at this
# corner and supply.
START = 0.5

# selected bitline: 6 fF of wire and 12 more pass-gate drains at about 0.1 fF each
WIRE_AND_DRAINS = "7.2f"

# Cells are judged SETTLE ns after the later of WE1 and BST_EN has fallen, so that the bitlines
# are back at VDD, VDDA has come down from the boost, and a cell left near its metastable
# point by the wordline's fall has resolved one way or the other.
SETTLE = 2.0


def pulse(rise, fall):
    return (f"0 0 {START + rise:.4f}n 0 {START + rise + EDGE:.4f}n {{vdd}} "
            f"{START + fall:.4f}n {{vdd}} {START + fall + EDGE:.4f}n 0")


def level(bit):
    return f"0 {{vdd*{bit}}}"


def judge_time(timing):
    """Deck time in ns at which the cells are read."""
    return START + max(timing.write_we1_fall, timing.write_bst_fall) + EDGE + SETTLE


def cells():
    """Stored values before the write: each written cell (row 0) holds the opposite of its
    data, and three column half-selected cells of each column hold both values."""
    state = {}
    for bit in range(BITS):
        for row in range(ROWS):
            state[bit, row] = 1 - DATA[bit] if row == 0 else (row + bit) % 2
    return state


def idle_load(netlist, simulated):
    """The rest of the array on VDDA: rsnm's idle cells with the count that makes the
    simulated cells up to the whole array."""
    count = ARRAY_CELLS - simulated
    if count <= 0:
        raise ngspice.SimulationError(f"{simulated} cells simulated, the array has {ARRAY_CELLS}")
    lines, suffix = idle_cells(netlist), f" m={IDLE_CELLS}"
    if not all(line.endswith(suffix) for line in lines):
        raise ngspice.SimulationError(f"idle cells without '{suffix.strip()}'")
    return [line.removesuffix(suffix) + f" m={count}" for line in lines]


def deck(env, nbl_code, bst_code, timing):
    """One bit's write path is the write driver, the TG write mux, the selected column's
    precharge and four of its cells; the other 12 cells and the unselected columns are
    their wire and drain capacitance. The four bits share the NBL line as in the macro, and
    every cell sits on VDDA from the boost block, loaded by the rest of the array."""
    vdd = env["vdd"]
    judge = judge_time(timing)
    wl_high = START + timing.write_wl_rise + EDGE
    wl_low = START + timing.write_wl_fall
    lines = [
        f"* NBL write under mismatch, NBL code {nbl_code}, boost code {bst_code}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        "Vdd VDD 0 {vdd}",
        "Vddp VDDP 0 {vdd}",
        "Vhold HOLD 0 0",
        "Vwloff WLOFF 0 0",
        "Vpre PRE_N 0 {vdd}",
        "Voff WOFF 0 0",
        "Voffn WOFF_N 0 {vdd}",
    ]

    # inputs through kit buffers
    we1 = pulse(timing.write_we1_rise, timing.write_we1_fall)
    drivers = {
        "WE1": (we1, "sg13g2_buf_4"),
        "WSEL": (we1, "sg13g2_buf_2"),
        "WSEL_N": (we1, "sg13g2_inv_2"),
        "WL": (pulse(timing.write_wl_rise, timing.write_wl_fall), "sg13g2_buf_2"),
        "WE2": (pulse(timing.write_we2_rise, timing.write_we2_fall), "sg13g2_buf_1"),
        "BST_EN": (pulse(timing.write_bst_rise, timing.write_bst_fall), "sg13g2_buf_4"),
        "C0": (level(nbl_code & 1), "sg13g2_buf_1"),
        "C1": (level(nbl_code >> 1), "sg13g2_buf_1"),
        "B0": (level(bst_code & 1), "sg13g2_buf_1"),
        "B1": (level(bst_code >> 1), "sg13g2_buf_1"),
    }
    drivers.update({f"D{bit}": (level(DATA[bit]), "sg13g2_buf_1") for bit in range(BITS)})
    for name, (wave, cell) in drivers.items():
        lines.append(f"V{name} {name}_src 0 pwl({wave})")
        lines.append(f"Xdrv_{name} {name} {name}_src VDD 0 {cell}")

    # assists and wire loads; WL also carries the pass gates of the row's other 12 cells
    lines += [
        "Xwire_wl WL 0 cparasitic c=13f",
        "Xwire_nbl NBL 0 cparasitic c=15f",
        "Xnbl WE2 C0 C1 HOLD NBL VDD VDD 0 nblgen",
        "Xboost BST_EN B0 B1 HOLD VDDA VDD VDDP 0 boost",
        *vdda_load(),
    ]

    groups, states = column.write_groups(BITS, "VDD", lambda bit: f"D{bit}", WIRE_AND_DRAINS)
    lines += groups
    for (bit, row), value in sorted(cells().items()):
        word = "WL" if row == 0 else "WLOFF"
        lines.append(f"Xc{bit}_{row} BL{bit}_0 BLB{bit}_0 {word} VDDA 0 bitcell")
        states.append(f"v(xc{bit}_{row}.q)={'{vdd}' if value else 0} v(xc{bit}_{row}.qb)={0 if value else '{vdd}'}")
    lines += idle_load(env["netlist"], len(cells()))
    states += ["v(vdda)={vdd}", "v(iq)={vdd} v(iqb)=0"]

    lines.append(".ic " + "\n+ ".join(states))
    nodes = " ".join(f"v(xc{b}_{r}.q) v(xc{b}_{r}.qb)" for (b, r) in sorted(cells()))
    lines += [
        f".tran 0.1n {judge + 0.1:.4f}n 0 0.2n",
        ".save v(nbl) v(vdda) v(wl) " + nodes,
        ".option acct",
    ]
    lines += [f".meas tran q{b}_{r} find v(xc{b}_{r}.q) at={judge:.4f}n" for (b, r) in sorted(cells())]
    lines += [f".meas tran qb{b}_{r} find v(xc{b}_{r}.qb) at={judge:.4f}n" for (b, r) in sorted(cells())]
    lines.append(f".meas tran twl when v(wl)={vdd / 2:g} rise=1")
    for bit in range(BITS):
        edge = "rise" if DATA[bit] else "fall"
        lines.append(f".meas tran tflip{bit} when v(xc{bit}_0.q)=v(xc{bit}_0.qb) {edge}=1")
    lines += [
        f".meas tran nbl_min min v(nbl) from={START + timing.write_we2_rise:.4f}n "
        f"to={START + timing.write_we2_fall:.4f}n",
        f".meas tran vdda_min min v(vdda) from={wl_high:.4f}n to={wl_low:.4f}n",
        ".end",
        "",
    ]
    return "\n".join(lines)


def count_fails(values):
    """Cells whose state at the judging time differs from the written word."""
    fails = 0
    for (bit, row), before in cells().items():
        want = DATA[bit] if row == 0 else before
        held = values[f"q{bit}_{row}"] - values[f"qb{bit}_{row}"]
        fails += (held > 0) != bool(want)
    return fails


def slowest_flip(log, judge):
    """WL rise to the last written cell's flip, in seconds; a cell that never flips counts as
    the whole window up to the judging time (judge, deck time in ns)."""
    start = ngspice.measures(log, ["twl"])["twl"]
    slowest = 0.0
    for bit in range(BITS):
        try:
            flip = ngspice.measures(log, [f"tflip{bit}"])[f"tflip{bit}"] - start
        except ngspice.SimulationError:
            flip = judge * 1e-9 - start
        slowest = max(slowest, flip)
    return slowest


NO_FLIP = re.compile(r"^\s*Error: measure\s+tflip\d\s.*out of interval\s*$|^\s*\.meas tran tflip\d .* failed!\s*$",
                     re.I | re.M)


def run_write(text, folder, name):
    """Run one write deck. A written cell that never flips fails its flip measure, which
    ngspice prints as an error; that alone is a result, anything else still raises."""
    try:
        return ngspice.run(text, folder, name)
    except ngspice.SimulationError:
        log = (Path(folder) / f"{name}.log").read_text()
        if not NO_FLIP.search(log) or ngspice.ERROR.search(NO_FLIP.sub("", log)):
            raise
        return log


def write(env, nbl_code, bst_code, timing):
    """Fails, slowest flip, deepest NBL, lowest VDDA under WL and CPU seconds of one write."""
    names = [f"{node}{b}_{r}" for (b, r) in sorted(cells()) for node in ("q", "qb")] + ["nbl_min", "vdda_min"]
    log = run_write(deck(env, nbl_code, bst_code, timing), env["dir"], f"nbl_write_n{nbl_code}_b{bst_code}")
    values = ngspice.measures(log, names)
    seconds = ngspice.accounting(log)["seconds"]
    flip = slowest_flip(log, judge_time(timing))
    return count_fails(values), flip, values["nbl_min"], values["vdda_min"], seconds


def main():
    try:
        env = ngspice.environment()
        chosen = codes.emulate(env["dir"])
        timing = phases.of_bench(env)

        # Both runs use the sample's own draw and the same boost: the decks differ only in
        # the NBL code, so where the calibrated code is 0 one run serves both.
        fails, flip, depth, vdda, seconds = write(env, chosen.nbl, chosen.bst, timing)
        if chosen.nbl:
            fails_unassisted, flip_unassisted, _, _, seconds_unassisted = write(env, 0, chosen.bst, timing)
        else:
            fails_unassisted, flip_unassisted, seconds_unassisted = fails, flip, 0.0
    except (ngspice.SimulationError, codes.CodesError) as failure:
        print(f"nbl_write: {failure}", file=sys.stderr)
        return 1
    print(f"nbl_code = {chosen.nbl}")
    print(f"bst_code = {chosen.bst}")
    print(f"fails = {fails}")
    print(f"fails_code0 = {fails_unassisted}")
    print(f"t_flip_ns = {1e9 * flip:.3f}")
    print(f"t_flip_code0_ns = {1e9 * flip_unassisted:.3f}")
    print(f"nbl_mv = {1e3 * depth:.1f}")
    print(f"vdda_mv = {1e3 * vdda:.1f}")
    print(f"cpu_s = {seconds + seconds_unassisted:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
