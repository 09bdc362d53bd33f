#!/usr/bin/env python3
"""Negative bitline level at the flip of four written cells, every NBL code."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agola import column, ngspice  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 0.2
ROWS = 16
BITS = 4

# Write sequence (ns). WE2 follows WL by 2 ns as in the macro. The cells flip within half a
# nanosecond of WL, before the plates fall, and nothing ahead of WE2 depends on the code, so
# this sequence gives one flip time for every code; only its depth and bitline read the NBL.
WE1_RISE = 0.2
WL_RISE = 2.0
WE2_RISE = 4.0
WINDOW = 2.0

# Fight sequence: the line is already negative when WL opens the four cells, so all of
# them are still unflipped while they pull on it. Nominal cells flip long before WE2 in
# the macro's own sequence, so this is the loading that only a weak cell would see.
FIGHT_WE2 = 2.0
FIGHT_WL = 3.0


def pulse(rise, fall=None):
    text = f"0 0 {rise}n 0 {rise + EDGE:g}n {{vdd}}"
    if fall is not None:
        text += f" {fall}n {{vdd}} {fall + EDGE:g}n 0"
    return text


def level(bit):
    return f"0 {{vdd*{bit}}}"


def write_path(code, we2_rise, wl_rise):
    """Four bits on one NBL line, each writing 0 into the row-0 cell of its selected
    column through its write driver and column mux. The other 15 cells of each column
    are column half-selected and hold alternating data."""
    lines = [
        f".include {STDCELLS}",
        "Vdd VDD 0 {vdd}",
        "Vddp VDDP 0 {vdd}",
        "Vdata D 0 0",
        "Vhold HOLD 0 0",
        "Vwloff WLOFF 0 0",
        "Vpre PRE_N 0 {vdd}",
        "Voff WOFF 0 0",
        "Voffn WOFF_N 0 {vdd}",
    ]

    # inputs through kit buffers
    drivers = {
        "WE1": (pulse(WE1_RISE), "sg13g2_buf_4"),
        "WSEL": (pulse(WE1_RISE), "sg13g2_buf_2"),
        "WSEL_N": (pulse(WE1_RISE), "sg13g2_inv_2"),
        "WL": (pulse(wl_rise), "sg13g2_buf_2"),
        "WE2": (pulse(we2_rise), "sg13g2_buf_1"),
        "C0": (level(code & 1), "sg13g2_buf_1"),
        "C1": (level(code >> 1), "sg13g2_buf_1"),
    }
    for name, (wave, cell) in drivers.items():
        lines.append(f"V{name} {name}_src 0 pwl({wave})")
        lines.append(f"Xdrv_{name} {name} {name}_src VDDP 0 {cell}")

    # wire loads; WL also carries the pass gates of the row's other 12 cells
    lines += [
        "Xwire_wl WL 0 cparasitic c=13f",
        "Xwire_nbl NBL 0 cparasitic c=15f",
        "Xnbl WE2 C0 C1 HOLD NBL VDDP VDD 0 nblgen",
    ]

    groups, states = column.write_groups(BITS, "VDDP", lambda bit: "D", "6f")
    lines += groups
    for bit in range(BITS):
        for row in range(ROWS):
            word = "WL" if row == 0 else "WLOFF"
            lines.append(f"Xc{bit}_{row} BL{bit}_0 BLB{bit}_0 {word} VDD 0 bitcell")
            high = row == 0 or (row + bit) % 2
            states.append(f"v(xc{bit}_{row}.q)={'{vdd}' if high else 0} v(xc{bit}_{row}.qb)={0 if high else '{vdd}'}")
    lines.append(".ic " + " ".join(states))
    return lines


def flips(vdd):
    """Each written cell's flip, WL 50% rise to Q crossing QB."""
    lines = [f"meas tran twl when v(wl)={vdd / 2:g} rise=1"]
    for bit in range(BITS):
        lines.append(f"meas tran tflip{bit} when v(xc{bit}_0.q)=v(xc{bit}_0.qb) fall=1")
        lines.append(f"meas tran nbl{bit} find v(nbl) at=tflip{bit}")
    return lines


def fight_deck(env, code, window=3.0):
    stop = FIGHT_WL + window
    body = write_path(code, FIGHT_WE2, FIGHT_WL)
    return "\n".join([
        f"* NBL fight, code {code}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *body,
        f".tran 50p {stop}n",
        ".save v(nbl) v(wl) " + " ".join(f"v(xc{b}_0.q) v(xc{b}_0.qb)" for b in range(BITS)),
        ".control",
        "run",
        *flips(env["vdd"]),
        ".endc",
        ".end",
    ])


def sequence_deck(env, code):
    stop = WE2_RISE + WINDOW
    body = write_path(code, WE2_RISE, WL_RISE)
    saved = "v(nbl) v(wl) v(bl0_0) " + " ".join(f"v(xc{b}_0.q) v(xc{b}_0.qb)" for b in range(BITS))
    return "\n".join([
        f"* write sequence, NBL code {code}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *body,
        f".tran 50p {stop}n",
        ".save " + saved,
        ".control",
        "run",
        *flips(env["vdd"]),
        f"meas tran depth min v(nbl) from={WE2_RISE}n to={stop}n",
        f"meas tran bitline min v(bl0_0) from={WE2_RISE}n to={stop}n",
        ".endc",
        ".end",
    ])


def run_fight(env, code, window=3.0, name=None):
    """Level of the loaded line at the last written cell's flip, and that flip's time after WL.
    A longer window (ns) serves supplies below the rail, where the cells flip later."""
    names = ["twl"] + [f"tflip{b}" for b in range(BITS)] + [f"nbl{b}" for b in range(BITS)]
    log = ngspice.run(fight_deck(env, code, window), env["dir"], name or f"fight_c{code}")
    found = ngspice.measures(log, names)
    last = max(range(BITS), key=lambda b: found[f"tflip{b}"])
    return found[f"nbl{last}"], found[f"tflip{last}"] - found["twl"]


def run_sequence(env, code):
    names = ["twl", "depth", "bitline"] + [f"tflip{b}" for b in range(BITS)]
    found = ngspice.measures(ngspice.run(sequence_deck(env, code), env["dir"], f"sequence_c{code}"), names)
    flip = max(found[f"tflip{b}"] for b in range(BITS)) - found["twl"]
    return found["depth"], found["bitline"], flip


def main():
    try:
        env = ngspice.environment()
        for code in range(4):
            at_flip, flip = run_fight(env, code)
            depth, _, flip_sequence = run_sequence(env, code)
            print(f"level_c{code}_mv = {1e3 * at_flip:.1f}")
            print(f"t_flip_c{code}_ns = {1e9 * flip:.3f}")
            print(f"depth_c{code}_mv = {1e3 * depth:.1f}")
            print(f"t_flip_sequence_c{code}_ns = {1e9 * flip_sequence:.3f}")
    except ngspice.SimulationError as failure:
        print(f"nbl_fight: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
