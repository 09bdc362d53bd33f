#!/usr/bin/env python3
"""Control phases after the rising CLK: a read, then a write, through a wordline driver."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agola import macro, ngspice
from agola.stimulus import PERIOD, Waves

WORDLINE_LOAD = "15f"      # 32 pass gates and 8 fF of wire
PRECHARGE_LOAD = "40f"     # 16 precharge cells and wire

# phase: (node, edge, count of that edge since the start)
PHASES = {
    "read_wl_rise_ns": ("WL", "rise", 1), "read_sae_ns": ("SAE", "rise", 1), "read_wl_fall_ns": ("WL", "fall", 1),
    "write_wl_rise_ns": ("WL", "rise", 2), "write_we2_ns": ("WE2", "rise", 1), "write_wl_fall_ns": ("WL", "fall", 2),
    "write_bst_fall_ns": ("BST_EN", "fall", 2), "write_end_ns": ("WE1", "fall", 1),
}


def main():
    env = ngspice.environment()
    vdd, half = env["vdd"], env["vdd"] / 2
    w = Waves(vdd)
    w.clock("clk", PERIOD / 2, 3)
    w.set("rstc_n", 20e-9, 1)
    w.set("readyi", 20e-9, 1)
    w.set("rd", PERIOD, 1)
    w.set("rd", 2 * PERIOD, 0)
    w.set("wr", 2 * PERIOD, 1)
    pins = {"clk": "CLK", "rstc_n": "RSTC_N", "readyi": "READYI", "rd": "RD", "wr": "WR"}
    address = " ".join(f"A{i}" for i in range(6))
    data = " ".join(f"D{i}" for i in range(4))
    lines = [f"* AGOLA control phases, {env['corner']}, {vdd} V, {env['temp']} C",
             f".include {env['header']}", f".include {env['netlist']}", f".include {macro.STDCELLS}",
             "VDD vdd 0 {vdd}", "VDRV vdrv 0 {vdd}"]
    lines += w.sources(pins)
    lines += [f"V{a} {a} 0 0" for a in address.split()] + [f"V{d} {d} 0 {{vdd}}" for d in data.split()]
    lines += [f"Xctl CLK RSTC_N READYI {address} {data} RD WR COL0 COL1 COL2 COL3 AR0 AR1 AR2 AR3 AR4 AR5",
              "+ DL0 DL1 DL2 DL3 WLEN PRE_N SAE WE1 WE2 BST_EN RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3",
              "+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 vdd 0 control",
              "Xcol AR0 AR1 COL0 COL1 COL2 COL3 vdd 0 predecoder",
              "Xwl vdd vdd WLEN 0 WL vdd 0 wldriver",
              f"Xwire_wl WL 0 cparasitic c={WORDLINE_LOAD}",
              f"Xwire_pre PRE_N 0 cparasitic c={PRECHARGE_LOAD}",
              "Xload_bst BST_EN_n BST_EN vdd 0 sg13g2_inv_4"]
    lines.append(f".meas tran clk_read when v(CLK)={half:g} rise=2")
    lines.append(f".meas tran clk_write when v(CLK)={half:g} rise=3")
    for name, (node, edge, count) in PHASES.items():
        lines.append(f".meas tran {name.removesuffix('_ns')} when v({node})={half:g} {edge}={count}")
    lines += [f".tran 0.1n {4 * PERIOD:.4e}", ".end", ""]
    log = ngspice.run("\n".join(lines), env["dir"], "control")
    values = ngspice.measures(log, ["clk_read", "clk_write"] + [name.removesuffix("_ns") for name in PHASES])
    for name in PHASES:
        start = values["clk_read"] if name.startswith("read") else values["clk_write"]
        print(f"{name} = {(values[name.removesuffix('_ns')] - start) * 1e9:.3f}")


if __name__ == "__main__":
    main()
