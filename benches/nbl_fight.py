#!/usr/bin/env python3
"""Negative bitline in a write with the control's own phases, four bits on one line, every NBL code."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402

from agola import column, ngspice, phases  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 0.2
ROWS = 16
BITS = 4

# The deck's time 0 is the rising CLK; every edge is the control's phase at this corner and
# supply, so the generator has as long to fall before WL closes as it has in the macro.
START = 0.5
AFTER = 3.0
# The coupled pulse reaches its deepest point within 3 ns of WE2 even at 0.66 V, and decays
# within a few more, so the run ends 6 ns after WE2 where the wordline stays up longer.
WINDOW = 6.0


def pulse(rise, fall=None):
    text = f"0 0 {START + rise:.4f}n 0 {START + rise + EDGE:.4f}n {{vdd}}"
    if fall is not None:
        text += f" {START + fall:.4f}n {{vdd}} {START + fall + EDGE:.4f}n 0"
    return text


def level(bit):
    return f"0 {{vdd*{bit}}}"


def write_path(code, timing):
    """Four bits on one NBL line, each writing 0 into the row-0 cell of its selected column
    through its write driver and column mux. The other 15 cells of each column are column
    half-selected and hold alternating data."""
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
    we1 = pulse(timing.write_we1_rise, timing.write_we1_fall)
    drivers = {
        "WE1": (we1, "sg13g2_buf_4"),
        "WSEL": (we1, "sg13g2_buf_2"),
        "WSEL_N": (we1, "sg13g2_inv_2"),
        "WL": (pulse(timing.write_wl_rise, timing.write_wl_fall), "sg13g2_buf_2"),
        "WE2": (pulse(timing.write_we2_rise, timing.write_we2_fall), "sg13g2_buf_1"),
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


def sequence_deck(env, code, timing, wave):
    """The write from WE1 to 6 ns after WE2, or to just past the wordline's fall where that
    comes first, with the line written to `wave`."""
    vdd = env["vdd"]
    fire = START + timing.write_we2_rise
    close = START + min(timing.write_wl_fall, timing.write_we2_rise + WINDOW)
    stop = close + AFTER
    saved = "v(nbl) v(wl) v(bl0_0) " + " ".join(f"v(xc{b}_0.q) v(xc{b}_0.qb)" for b in range(BITS))
    lines = [
        f"* write with the control's phases, NBL code {code}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *write_path(code, timing),
        f".tran 50p {stop:.4f}n",
        ".save " + saved,
        ".control",
        "run",
        f"meas tran twl when v(wl)={vdd / 2:g} rise=1",
    ]
    for bit in range(BITS):
        lines.append(f"meas tran tflip{bit} when v(xc{bit}_0.q)=v(xc{bit}_0.qb) fall=1")
    lines += [
        f"meas tran bitline min v(bl0_0) from={fire:.4f}n to={close:.4f}n",
        "set wr_singlescale",
        f"wrdata {wave} v(nbl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def held_level(time, line, start, end, hold):
    """The line's deepest level between start and end, and its level `hold` seconds after that
    deepest point: the pulse that the generator couples decays as the written columns pull on
    the line, so a cell sees the depth only for as long as the line holds it."""
    keep = (time >= start) & (time <= end)
    if keep.sum() < 2:
        raise ngspice.SimulationError("the NBL record has no points after WE2")
    deepest = int(np.argmin(np.where(keep, line, np.inf)))
    at = min(time[deepest] + hold, end)
    return float(line[deepest]), float(np.interp(at, time, line))


def run_sequence(env, code, timing=None, name=None):
    """Deepest NBL after WE2, the level that it holds for a cell's flip time after that, the
    deepest written bitline and the slowest flip after WL, in volts and seconds."""
    timing = timing or phases.of_bench(env)
    name = name or f"sequence_c{code}"
    wave = Path(env["dir"]) / f"{name}_nbl.dat"
    wave.unlink(missing_ok=True)
    log = ngspice.run(sequence_deck(env, code, timing, wave.name), env["dir"], name)
    found = ngspice.measures(log, ["twl", "bitline"] + [f"tflip{b}" for b in range(BITS)])
    flip = max(found[f"tflip{b}"] for b in range(BITS)) - found["twl"]
    try:
        record = np.loadtxt(wave, ndmin=2)
    except (OSError, ValueError) as failure:
        raise ngspice.SimulationError(f"{wave}: {failure}") from None
    if record.shape[1] != 2:
        raise ngspice.SimulationError(f"{wave}: {record.shape[1]} columns, 2 expected")
    fire = START + timing.write_we2_rise
    close = START + min(timing.write_wl_fall, timing.write_we2_rise + WINDOW)
    depth, held = held_level(record[:, 0], record[:, 1], 1e-9 * fire, 1e-9 * close, flip)
    return depth, held, found["bitline"], flip


def main():
    try:
        env = ngspice.environment()
        timing = phases.of_bench(env)
        for code in range(4):
            depth, held, bitline, flip = run_sequence(env, code, timing)
            print(f"depth_c{code}_mv = {1e3 * depth:.1f}")
            print(f"held_c{code}_mv = {1e3 * held:.1f}")
            print(f"bitline_c{code}_mv = {1e3 * bitline:.1f}")
            print(f"t_flip_c{code}_ns = {1e9 * flip:.3f}")
    except ngspice.SimulationError as failure:
        print(f"nbl_fight: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
