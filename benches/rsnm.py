#!/usr/bin/env python3
"""Row half-select read SNM on the boosted array supply, one mismatch sample a run."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agola import codes, ngspice, phases, snm  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 0.2
COLUMNS = 16
IDLE_CELLS = 240

# The deck's time 0 is the rising CLK, and BST_EN and WL follow the control's phases at this
# corner and supply; the wordline window is the write's, which holds the read's (both rise
# together, and the read's falls first).
START = 0.5
AFTER = 3.0

# VDDA beyond the cells: its wire, and the array's n-well (an estimate, about 460 um2 of well
# at 0.1 fF/um2 with its edges, until the array is drawn)
VDDA_WIRE = "40f"
VDDA_WELL = "50f"

# The 240 idle cells are one cell of kit devices with m = 240, which the kit's mismatch
# model treats as one large device. Against 240 separate cells of the first-cut cell at tt
# it gave the same VDDA capacitance and leakage (300.8 fF and 1.465 nA both) and the same
# boosted level (893.6 mV at code 3) in about a twentieth of the CPU time. The devices are copied from
# the bit cell in the netlist, so the load follows the cell's sizes.
IDLE_NODES = {"Q": "IQ", "QB": "IQB", "BL": "VDDP", "BLB": "VDDP", "WL": "0", "VDDA": "VDDA", "VSS": "0"}


def idle_cells(netlist):
    """The bit cell's devices, each repeated over the idle cells with m."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+bitcell\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ngspice.SimulationError(f"{netlist} has no bitcell")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        name, pins, model, values = words[0], words[1:5], words[5], words[6:]
        if not model.startswith("sg13_lv_"):
            raise ngspice.SimulationError(f"bitcell device {name} is not an lv MOS")
        try:
            nodes = [IDLE_NODES[pin.upper()] for pin in pins]
        except KeyError as missing:
            raise ngspice.SimulationError(f"bitcell device {name} on an unknown node {missing}") from None
        if any(value.lower().startswith("m=") for value in values):
            raise ngspice.SimulationError(f"bitcell device {name} already has m")
        lines.append(f"Xidle_{name} {' '.join(nodes)} {model} {' '.join(values)} m={IDLE_CELLS}")
    if len(lines) != 6:
        raise ngspice.SimulationError(f"bitcell has {len(lines)} MOS, six expected")
    return lines


def vdda_load():
    return [f"Xwire_vdda VDDA 0 cparasitic c={VDDA_WIRE}", f"Xwell_vdda VDDA 0 cparasitic c={VDDA_WELL}"]


def boost_deck(env, code, timing):
    vdd = env["vdd"]
    bst_rise, bst_fall = START + timing.write_bst_rise, START + timing.write_bst_fall
    wl_rise = START + timing.write_wl_rise
    wl_fall = START + timing.write_wl_fall
    stop = bst_fall + AFTER
    lines = [
        f"* array boost, code {code}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        "Vdd VDD 0 {vdd}",
        "Vddp VDDP 0 {vdd}",
        "Vhold HOLD 0 0",
    ]
    waves = {
        "BST_EN": (f"0 0 {bst_rise:.4f}n 0 {bst_rise + EDGE:.4f}n {{vdd}} {bst_fall:.4f}n {{vdd}} "
                   f"{bst_fall + EDGE:.4f}n 0", "sg13g2_buf_4"),
        "WL": (f"0 0 {wl_rise:.4f}n 0 {wl_rise + EDGE:.4f}n {{vdd}} {wl_fall:.4f}n {{vdd}} {wl_fall + EDGE:.4f}n 0",
               "sg13g2_buf_2"),
        "C0": (f"0 {{vdd*{code & 1}}}", "sg13g2_buf_1"),
        "C1": (f"0 {{vdd*{code >> 1}}}", "sg13g2_buf_1"),
    }
    for name, (wave, cell) in waves.items():
        lines.append(f"V{name} {name}_src 0 pwl({wave})")
        lines.append(f"Xdrv_{name} {name} {name}_src VDDP 0 {cell}")
    lines += ["Xboost BST_EN C0 C1 HOLD VDDA VDD VDDP 0 boost", *vdda_load(), "Xwire_wl WL 0 cparasitic c=8f"]

    # selected row: bitlines held at VDD as in the static curve
    states = ["v(vdda)={vdd}", "v(iq)={vdd} v(iqb)=0"]
    for column in range(COLUMNS):
        lines.append(f"Xrow{column} VDDP VDDP WL VDDA 0 bitcell")
        high = column % 2
        states.append(f"v(xrow{column}.q)={'{vdd}' if high else 0} v(xrow{column}.qb)={0 if high else '{vdd}'}")
    lines += idle_cells(env["netlist"])
    lines += [
        ".ic " + " ".join(states),
        f".tran 50p {stop:.4f}n",
        ".save v(vdda) v(wl) v(bst_en)",
        ".control",
        "run",
        f"meas tran wl_high when v(wl)={0.9 * vdd:g} rise=1",
        f"meas tran wl_low when v(wl)={0.9 * vdd:g} fall=1",
        "meas tran vdda_low min v(vdda) from=wl_high to=wl_low",
        f"meas tran bst_low when v(bst_en)={0.5 * vdd:g} fall=1",
        f"meas tran release_low min v(vdda) from=bst_low to={stop:.4f}n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def run_boost(env, code, timing=None, name=None):
    """Lowest VDDA while the wordline is high, and after the boost's release, in volts."""
    timing = timing or phases.of_bench(env)
    log = ngspice.run(boost_deck(env, code, timing), env["dir"], name or f"boost_c{code}")
    found = ngspice.measures(log, ["vdda_low", "release_low"])
    return found["vdda_low"], found["release_low"]


def main():
    try:
        env = ngspice.environment()
        code = codes.emulate(env["dir"]).bst
        vdda, release = run_boost(env, code)
        cell = snm.cell_butterfly(env, "rsnm", wl=env["vdd"], bl=env["vdd"], blb=env["vdd"], vdda=vdda)
    except (codes.CodesError, ngspice.SimulationError, snm.CurveError) as failure:
        print(f"rsnm: {failure}", file=sys.stderr)
        return 1
    print(f"bst_code = {code}")
    print(f"vdda_mv = {1e3 * vdda:.1f}")
    print(f"undershoot_mv = {1e3 * (env['vdd'] - release):.1f}")
    print(f"snm_mv = {cell.snm_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
