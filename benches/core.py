#!/usr/bin/env python3
"""Benches of the drawn core cells, each cell alone with its next stage as the load."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from agola import ngspice, phases  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOADS = ["bitcell", "colmux", "precharge"]
EDGE = 0.2
START = 0.5
ROWS = 16
BITS = 4


def pulse(rise):
    return f"0 0 {rise:.4f}n 0 {rise + EDGE:.4f}n {{vdd}}"


def level(bit):
    return "{vdd}" if bit else "0"


def driven(name, wave, cell="sg13g2_buf_2"):
    return [f"V{name} {name}_src 0 pwl({wave})", f"Xdrv_{name} {name} {name}_src VDDP 0 {cell}"]


def header(env, title):
    return [f"* {title}", f".include {env['header']}", f".include {env['netlist']}",
            f".include {STDCELLS}"] + [f".include {ROOT}/build/xschem/{name}.spice" for name in LOADS]


def column(bit, word, states, selected_high=True):
    """Four columns of 16 cells behind the write mux, column 0 selected; row 0 on word."""
    columns = " ".join(f"BL{bit}_{k} BLB{bit}_{k}" for k in range(4))
    lines = [f"Xmux{bit} {columns} VDDP VDDP VDDP VDDP WSEL WOFF WOFF WOFF WSEL_N WOFF_N WOFF_N WOFF_N "
             f"SL{bit} SLB{bit} WBL{bit} WBLB{bit} VDDP 0 colmux",
             f"Xsl{bit} SL{bit} 0 cparasitic c=10f",
             f"Xslb{bit} SLB{bit} 0 cparasitic c=10f",
             f"Xwwbl{bit} WBL{bit} 0 cparasitic c=2f",
             f"Xwwblb{bit} WBLB{bit} 0 cparasitic c=2f"]
    states += [f"v(SL{bit})={{vdd}}", f"v(SLB{bit})={{vdd}}"]
    for k in range(4):
        lines.append(f"Xpre{bit}_{k} BL{bit}_{k} BLB{bit}_{k} PRE_N VDDP precharge")
        for side in ("BL", "BLB"):
            lines.append(f"Xwire_{side}{bit}_{k} {side}{bit}_{k} 0 cparasitic c=6f")
            states.append(f"v({side}{bit}_{k})={{vdd}}")
        for row in range(ROWS):
            line = word if (k == 0 and row == 0) else "WLOFF"
            lines.append(f"Xc{bit}_{k}_{row} BL{bit}_{k} BLB{bit}_{k} {line} VDD 0 bitcell")
            high = (k == 0 and row == 0 and selected_high) or (row + k + bit) % 2
            states.append(f"v(xc{bit}_{k}_{row}.q)={'{vdd}' if high else 0} "
                          f"v(xc{bit}_{k}_{row}.qb)={0 if high else '{vdd}'}")
    return lines


def depth_mv(found):
    """Deepest NBL after WE2, in mV below VSS."""
    return -1e3 * found["fired"]


def step_mv(found, vdd):
    """Lowest VDDA over the wordline window, above VDD, in mV."""
    return 1e3 * (found["vdda_low"] - vdd)


def step1_ns(found):
    """WE1 at 50% to the low bitline at 10% of VDD, in ns."""
    if found["tlow"] <= found["twe1"]:
        raise ngspice.SimulationError("the bitline fell before WE1 rose")
    return 1e9 * (found["tlow"] - found["twe1"])


def common():
    return ["Vdd VDD 0 {vdd}", "Vddp VDDP 0 {vdd}", "Vwloff WLOFF 0 0", "Vpre PRE_N 0 {vdd}",
            "Voff WOFF 0 0", "Voffn WOFF_N 0 {vdd}"]


# The whole NBL line: the generator at one code, four drawn write drivers in step 1 with the
# real mux, columns and precharge behind them, WE1, WL and WE2 at the control's own write phases
# (time 0 is the rising CLK). Each bit writes its data into a cell of the opposite value.
def loaded_line(env, title, code, data=(0,) * BITS):
    timing = phases.of_bench(env)
    we1, wl, we2 = (START + t for t in (timing.write_we1_rise, timing.write_wl_rise, timing.write_we2_rise))
    lines = header(env, title) + common()
    lines += driven("WE2", pulse(we2), "sg13g2_buf_1")
    lines += driven("WSEL", pulse(we1)) + driven("WSEL_N", pulse(we1), "sg13g2_inv_2")
    lines += driven("WL", pulse(wl))
    for bit in range(2):
        lines += driven(f"C{bit}", f"0 {level((code >> bit) & 1)}", "sg13g2_buf_1")
    lines += driven("HOLD", "0 0", "sg13g2_buf_1")
    lines += driven("WE1", pulse(we1), "sg13g2_buf_4")
    for value in sorted(set(data)):
        lines += driven(f"DATA{value}", f"0 {level(value)}", "sg13g2_buf_1")
    lines += ["Xwire_nbl NBL 0 cparasitic c=15f", "Xdut WE2 C0 C1 HOLD NBL VDDP VDD 0 nblgen"]
    states = []
    for bit in range(BITS):
        lines.append(f"Xwd{bit} DATA{data[bit]} WE1 WBL{bit} WBLB{bit} NBL VDDP 0 writedriver")
        lines += column(bit, "WL", states, selected_high=data[bit] == 0)
    return lines, states, we2


# NBL depth: code 3 fires the whole bank at WE2.
def nbl(env):
    lines, states, we2 = loaded_line(env, "NBL generator, code 3, four bits written", 3)
    stop = we2 + 3.0
    measures = [f"meas tran fired min v(nbl) from={we2:.4f}n to={stop:.4f}n"]
    deck = lines + [".ic " + " ".join(states), f".tran 20p {stop:.4f}n", ".save v(nbl)",
                    ".control", "run", *measures, ".endc", ".end"]
    found = ngspice.measures(ngspice.run("\n".join(deck), env["dir"], "nbl"), ["fired"])
    print(f"depth_mv = {depth_mv(found):.1f}")


# Boost step: the boost alone at code 3 on the whole array's VDDA (256 cells, the n-well and
# the wire), bitlines precharged and every wordline low, BST_EN at the control's own write
# phase and the step taken while the write's wordline would be up.
def boost(env):
    timing = phases.of_bench(env)
    enable, wl_rise, wl_fall = (START + t for t in (timing.write_bst_rise, timing.write_wl_rise, timing.write_wl_fall))
    stop = wl_fall + 1.0
    lines = header(env, "boost, code 3, whole array on VDDA") + common()
    lines += driven("BST_EN", pulse(enable))
    lines += driven("C0", "0 {vdd}", "sg13g2_buf_1") + driven("C1", "0 {vdd}", "sg13g2_buf_1")
    lines += driven("HOLD", "0 0", "sg13g2_buf_1")
    lines += ["Xdut BST_EN C0 C1 HOLD VDDA VDD VDDP 0 boost", "Xwire_vdda VDDA 0 cparasitic c=40f",
              "Xwell_vdda VDDA 0 cparasitic c=50f"]
    states = ["v(VDDA)={vdd}"]
    for row in range(ROWS):
        for col in range(16):
            lines.append(f"Xc{row}_{col} VDDP VDDP WLOFF VDDA 0 bitcell")
            high = (row + col) % 2
            states.append(f"v(xc{row}_{col}.q)={'{vdd}' if high else 0} "
                          f"v(xc{row}_{col}.qb)={0 if high else '{vdd}'}")
    measures = [f"meas tran ten when v(bst_en)={env['vdd'] / 2:g} rise=1",
                f"meas tran vdda_low min v(vdda) from={wl_rise:.4f}n to={wl_fall:.4f}n"]
    deck = lines + [".ic " + " ".join(states), f".tran 20p {stop:.4f}n", ".save v(vdda) v(bst_en)",
                    ".control", "run", *measures, ".endc", ".end"]
    found = ngspice.measures(ngspice.run("\n".join(deck), env["dir"], "boost"), ["ten", "vdda_low"])
    print(f"step_mv = {step_mv(found, env['vdd']):.1f}")


# Write step 1 on the loaded line at code 0, so the clamp holds NBL at VSS and sinks all four
# drivers' bitline current. Bits 0 and 1 write 0 and bits 2 and 3 write 1, so one run gives both
# data values under the same load.
WRITE_DATA = (0, 0, 1, 1)


def write(env):
    lines, states, we2 = loaded_line(env, "write step 1 on the NBL line, code 0", 0, WRITE_DATA)
    lows = [f"{'bl' if value == 0 else 'blb'}{bit}_0" for bit, value in enumerate(WRITE_DATA)]
    measures = [f"meas tran twe1 when v(we1)={env['vdd'] / 2:g} rise=1"]
    measures += [f"meas tran tlow{bit} when v({low})={0.1 * env['vdd']:g} fall=1"
                 for bit, low in enumerate(lows)]

    # Plain Newton fails on this deck's operating point, so ngspice goes straight to gmin
    # stepping. The run stops once every low bitline is well past its 10% point, and ngspice
    # then prints "Too many iterations without convergence", which only marks that stop.
    done = " ".join(f"when v({low}) < {0.05 * env['vdd']:g}" for low in lows)
    deck = lines + [".option noopiter", ".ic " + " ".join(states), f".tran 20p {we2 + 0.5:.4f}n",
                    ".save v(we1) " + " ".join(f"v({low})" for low in lows),
                    ".control", f"stop {done}", "run", *measures, ".endc", ".end"]
    names = ["twe1"] + [f"tlow{bit}" for bit in range(BITS)]
    found = ngspice.measures(ngspice.run("\n".join(deck), env["dir"], "write"), names)
    for bit in range(BITS):
        print(f"t_step1_ns = {step1_ns({'twe1': found['twe1'], 'tlow': found[f'tlow{bit}']}):.3f}")


def main():
    benches = {"nbl": nbl, "boost": boost, "write": write}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        print("usage: core.py nbl|boost|write", file=sys.stderr)
        return 2
    try:
        benches[sys.argv[1]](ngspice.environment())
    except ngspice.SimulationError as failure:
        print(f"core {sys.argv[1]}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
