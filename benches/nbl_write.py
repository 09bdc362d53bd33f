#!/usr/bin/env python3
"""Four bits written on one NBL line under mismatch, with the calibrated code and with code 0."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agola import codes, column, ngspice  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 0.2
ROWS = 4
BITS = 4
DATA = (0, 1, 0, 1)

# Write timing (ns) from the control bench at sf_cold, 0.76 V, schematic: WE2 rises 2.87 ns
# after WL, WL is 8.54 ns wide and WE1 falls 3.70 ns after WL. WE1 leads WL by 1 ns and WE2
# falls 0.5 ns after WL, as in the column slice.
WE1_RISE = 1.0
WL_RISE = 2.0
WE2_RISE = WL_RISE + 2.87
WL_FALL = WL_RISE + 8.54
WE2_FALL = WL_FALL + 0.5
WE1_FALL = WL_FALL + 3.70

# selected bitline: 6 fF of wire and 12 more pass-gate drains at about 0.1 fF each
WIRE_AND_DRAINS = "7.2f"

# Cells are judged after WE1 has fallen and the bitlines are back at VDD, so a cell left
# near its metastable point by the wordline's fall has resolved one way or the other.
JUDGE = WE1_FALL + 2.0
STOP = JUDGE + 0.1


def pulse(rise, fall):
    return f"0 0 {rise}n 0 {rise + EDGE:g}n {{vdd}} {fall}n {{vdd}} {fall + EDGE:g}n 0"


def cells():
    """Stored values before the write: each written cell (row 0) holds the opposite of its
    data, and three column half-selected cells of each column hold both values."""
    state = {}
    for bit in range(BITS):
        for row in range(ROWS):
            state[bit, row] = 1 - DATA[bit] if row == 0 else (row + bit) % 2
    return state


def deck(env, code):
    """One bit's write path is the write driver, the TG write mux, the selected column's
    precharge and four of its cells; the other 12 cells and the unselected columns are
    their wire and drain capacitance. The four bits share the NBL line as in the macro."""
    vdd = env["vdd"]
    lines = [
        "* NBL write under mismatch",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        f".param code0 = {code & 1}",
        f".param code1 = {code >> 1}",
        "Vdd VDD 0 {vdd}",
        "Vhold HOLD 0 0",
        "Vwloff WLOFF 0 0",
        "Vpre PRE_N 0 {vdd}",
        "Voff WOFF 0 0",
        "Voffn WOFF_N 0 {vdd}",
    ]

    # inputs through kit buffers
    drivers = {
        "WE1": (pulse(WE1_RISE, WE1_FALL), "sg13g2_buf_4"),
        "WSEL": (pulse(WE1_RISE, WE1_FALL), "sg13g2_buf_2"),
        "WSEL_N": (pulse(WE1_RISE, WE1_FALL), "sg13g2_inv_2"),
        "WL": (pulse(WL_RISE, WL_FALL), "sg13g2_buf_2"),
        "WE2": (pulse(WE2_RISE, WE2_FALL), "sg13g2_buf_1"),
    }
    for name, (wave, cell) in drivers.items():
        lines.append(f"V{name} {name}_src 0 pwl({wave})")
        lines.append(f"Xdrv_{name} {name} {name}_src VDD 0 {cell}")
    for bit in (0, 1):
        lines.append(f"VC{bit} C{bit}_src 0 {{vdd*code{bit}}}")
        lines.append(f"Xdrv_C{bit} C{bit} C{bit}_src VDD 0 sg13g2_buf_1")
    for bit in range(BITS):
        lines.append(f"VD{bit} D{bit}_src 0 {{vdd*{DATA[bit]}}}")
        lines.append(f"Xdrv_D{bit} D{bit} D{bit}_src VDD 0 sg13g2_buf_1")

    # wire loads; WL also carries the pass gates of the row's other 12 cells
    lines += [
        "Xwire_wl WL 0 cparasitic c=13f",
        "Xwire_nbl NBL 0 cparasitic c=15f",
        "Xnbl WE2 C0 C1 HOLD NBL VDD VDD 0 nblgen",
    ]

    groups, states = column.write_groups(BITS, "VDD", lambda bit: f"D{bit}", WIRE_AND_DRAINS)
    lines += groups
    for (bit, row), value in sorted(cells().items()):
        word = "WL" if row == 0 else "WLOFF"
        lines.append(f"Xc{bit}_{row} BL{bit}_0 BLB{bit}_0 {word} VDD 0 bitcell")
        states.append(f"v(xc{bit}_{row}.q)={'{vdd}' if value else 0} v(xc{bit}_{row}.qb)={0 if value else '{vdd}'}")

    lines.append(".ic " + "\n+ ".join(states))
    nodes = " ".join(f"v(xc{b}_{r}.q) v(xc{b}_{r}.qb)" for (b, r) in sorted(cells()))
    lines += [
        f".tran 0.1n {STOP}n 0 0.2n",
        ".save v(nbl) " + nodes,
        ".option acct",
    ]
    lines += [f".meas tran q{b}_{r} find v(xc{b}_{r}.q) at={JUDGE}n" for (b, r) in sorted(cells())]
    lines += [f".meas tran qb{b}_{r} find v(xc{b}_{r}.qb) at={JUDGE}n" for (b, r) in sorted(cells())]
    lines.append(f".meas tran twl when v(wl)={vdd / 2:g} rise=1")
    for bit in range(BITS):
        edge = "rise" if DATA[bit] else "fall"
        lines.append(f".meas tran tflip{bit} when v(xc{bit}_0.q)=v(xc{bit}_0.qb) {edge}=1")
    lines += [f".meas tran nbl_min min v(nbl) from={WE2_RISE}n to={WE2_FALL}n", ".end", ""]
    return "\n".join(lines)


def count_fails(values):
    """Cells whose state at the judging time differs from the written word."""
    fails = 0
    for (bit, row), before in cells().items():
        want = DATA[bit] if row == 0 else before
        held = values[f"q{bit}_{row}"] - values[f"qb{bit}_{row}"]
        fails += (held > 0) != bool(want)
    return fails


def slowest_flip(log):
    """WL rise to the last written cell's flip, in seconds; a cell that never flips
    counts as the whole window up to the judging time."""
    start = ngspice.measures(log, ["twl"])["twl"]
    slowest = 0.0
    for bit in range(BITS):
        try:
            flip = ngspice.measures(log, [f"tflip{bit}"])[f"tflip{bit}"] - start
        except ngspice.SimulationError:
            flip = JUDGE * 1e-9 - start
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


def write(env, code):
    names = [f"{node}{b}_{r}" for (b, r) in sorted(cells()) for node in ("q", "qb")] + ["nbl_min"]
    log = run_write(deck(env, code), env["dir"], f"nbl_write_c{code}")
    values = ngspice.measures(log, names)
    seconds = ngspice.measures(log.replace("Total analysis time (seconds)", "analysis_seconds"),
                               ["analysis_seconds"])["analysis_seconds"]
    return count_fails(values), slowest_flip(log), values["nbl_min"], seconds


def main():
    try:
        env = ngspice.environment()
        code = codes.emulate(env["dir"]).nbl

        # Both runs use the sample's own draw: the decks differ only in the code levels.
        fails, flip, depth, seconds = write(env, code)
        fails_unassisted, flip_unassisted, _, seconds_unassisted = write(env, 0)
    except (ngspice.SimulationError, codes.CodesError) as failure:
        print(f"nbl_write: {failure}", file=sys.stderr)
        return 1
    print(f"nbl_code = {code}")
    print(f"fails = {fails}")
    print(f"fails_code0 = {fails_unassisted}")
    print(f"t_flip_ns = {1e9 * flip:.3f}")
    print(f"t_flip_code0_ns = {1e9 * flip_unassisted:.3f}")
    print(f"nbl_mv = {1e3 * depth:.1f}")
    print(f"cpu_s = {seconds + seconds_unassisted:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
