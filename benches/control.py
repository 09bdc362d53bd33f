#!/usr/bin/env python3
"""Control phases after the rising CLK: a read, a write, a write with RD high, and a read held across READY."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agola import ngspice, phases
from agola.stimulus import PERIOD, Waves

# phase: (node, edge, count of that edge since the start)
PHASES = {
    "read_wl_rise_ns": ("WL", "rise", 1), "read_sae_ns": ("SAE", "rise", 1), "read_wl_fall_ns": ("WL", "fall", 1),
    "write_wl_rise_ns": ("WL", "rise", 2), "write_we2_ns": ("WE2", "rise", 1), "write_wl_fall_ns": ("WL", "fall", 2),
    "write_bst_fall_ns": ("BST_EN", "fall", 2), "write_end_ns": ("WE1", "fall", 1),
    "both_wl_rise_ns": ("WL", "rise", 3), "both_wl_fall_ns": ("WL", "fall", 3),
}

# edges: 1 idle, 2 read, 3 write, 4 write with RD high, 5 READYI rises just after it, 6 the held read
READ, WRITE, BOTH, READY_EDGE, HELD = 2, 3, 4, 5, 6
CYCLES = 6


def edge(k):
    return PERIOD / 2 + (k - 1) * PERIOD


def waves(vdd):
    w = Waves(vdd)
    w.clock("clk", edge(1), CYCLES)
    w.set("rstc_n", 20e-9, 1)
    w.set("readyi", 20e-9, 1)
    w.set("rd", edge(READ) - PERIOD / 2, 1)
    w.set("rd", edge(WRITE) - PERIOD / 2, 0)
    w.set("wr", edge(WRITE) - PERIOD / 2, 1)
    w.set("rd", edge(BOTH) - PERIOD / 2, 1)
    w.set("wr", edge(READY_EDGE) - PERIOD / 2, 0)
    w.set("d0", edge(WRITE) - PERIOD / 2, 1)

    # READY drops for one cycle and rises again on a clock edge, as the start-up logic sets it,
    # while RD stays high from the access before
    w.set("readyi", edge(READY_EDGE) - PERIOD / 2, 0)
    w.set("readyi", edge(READY_EDGE) + 0.5e-9, 1)
    return w


def main():
    env = ngspice.environment()
    vdd, half = env["vdd"], env["vdd"] / 2
    w = waves(vdd)
    pins = {"clk": "CLK", "rstc_n": "RSTC_N", "readyi": "READYI", "rd": "RD", "wr": "WR", "d0": "D0"}
    lines = [f"* AGOLA control phases, {env['corner']}, {vdd} V, {env['temp']} C",
             f".include {env['header']}", f".include {env['netlist']}"]
    lines += phases.control_lines(vdd) + w.sources(pins) + [""]

    lines.append(f".meas tran clk_read when v(CLK)={half:g} rise={READ}")
    lines.append(f".meas tran clk_write when v(CLK)={half:g} rise={WRITE}")
    lines.append(f".meas tran clk_both when v(CLK)={half:g} rise={BOTH}")
    for name, (node, edge_kind, count) in PHASES.items():
        lines.append(f".meas tran {name.removesuffix('_ns')} when v({node})={half:g} {edge_kind}={count}")
    lines.append(f".meas tran q_read find v(QI) at={edge(BOTH) - 1e-9:.4e}")
    lines.append(f".meas tran q_both find v(QI) at={edge(BOTH + 1) - 1e-9:.4e}")
    lines.append(f".meas tran sae_both max v(SAE) from={edge(BOTH):.4e} to={edge(BOTH + 1):.4e}")
    lines.append(f".meas tran cell_written find v(xcell0.q) at={edge(BOTH + 1) - 1e-9:.4e}")
    lines.append(f".meas tran wl_ready_edge max v(WL) from={edge(READY_EDGE):.4e} to={edge(HELD):.4e}")
    lines.append(f".meas tran wl_held when v(WL)={half:g} rise=4")
    lines += [f".tran 0.1n {edge(CYCLES) + PERIOD / 2:.4e}", ".end", ""]
    log = ngspice.run("\n".join(lines), env["dir"], "control")

    names = ["clk_read", "clk_write", "clk_both", "q_read", "q_both", "sae_both", "cell_written",
             "wl_ready_edge", "wl_held"] + [name.removesuffix("_ns") for name in PHASES]
    values = ngspice.measures(log, names)
    starts = {"read": values["clk_read"], "write": values["clk_write"], "both": values["clk_both"]}
    for name in PHASES:
        print(f"{name} = {(values[name.removesuffix('_ns')] - starts[name.split('_')[0]]) * 1e9:.3f}")

    write_width = values["write_wl_fall"] - values["write_wl_rise"]
    both_width = values["both_wl_fall"] - values["both_wl_rise"]
    print(f"write_wl_width_ns = {write_width * 1e9:.3f}")
    print(f"both_wl_width_ns = {both_width * 1e9:.3f}")
    print(f"both_sae_max_mv = {values['sae_both'] * 1e3:.1f}")
    print(f"both_q_change_mv = {abs(values['q_both'] - values['q_read']) * 1e3:.1f}")
    print(f"ready_edge_wl_max_mv = {values['wl_ready_edge'] * 1e3:.1f}")
    print(f"held_wl_rise_ns = {(values['wl_held'] - edge(HELD)) * 1e9:.3f}")

    # RD = WR = 1 is a write: the sense amplifier stays off, Q keeps the last read, the wordline is
    # a write's, and the cell takes the data. A strobe held while READYI rises waits for the next edge.
    problems = []
    if values["q_read"] > half:
        problems.append("the read before gave 1 where the cell holds 0")
    if values["sae_both"] > 0.1 * vdd:
        problems.append("SAE fired in a write with RD high")
    if abs(values["q_both"] - values["q_read"]) > 0.1 * vdd:
        problems.append("Q changed in a write with RD high")
    if abs(both_width - write_width) > 0.05 * write_width:
        problems.append("the wordline of a write with RD high is not a write's")
    if values["cell_written"] < half:
        problems.append("the cell did not take the write")
    if values["wl_ready_edge"] > 0.1 * vdd or not 0 < values["wl_held"] - edge(HELD) < PERIOD / 2:
        problems.append("a strobe held across the READYI edge ran in the wrong cycle")
    for problem in problems:
        print(f"control: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
