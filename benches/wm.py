#!/usr/bin/env python3
"""Static write margin of the bit cell by wordline sweep, at each NBL level."""
import sys
from pathlib import Path

# The project's root goes ahead of this folder, so that `model` is the margin model's package
# and not the model bench.
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agola import codes, ngspice, phases  # noqa: E402
from model.margins import ModelError, from_json  # noqa: E402
from nbl_fight import run_sequence  # noqa: E402
from rsnm import run_boost  # noqa: E402

MODEL_DATA = Path(__file__).resolve().parents[1] / "model" / "data"
NBL_LEVELS_MV = (0, -60, -120, -180)
OVERDRIVE = 0.4  # V above VDD, so that a cell needing more than VDD still flips and reads negative
STEP = 1e-3


def sweep_deck(env, low, write_one, vdda=None):
    """WL swept from 0 to VDD + OVERDRIVE with the low bitline at `low`, the other at VDD and
    the cell on vdda (VDD if None). A write of 0 pulls Q through BL, a write of 1 pulls QB
    through BLB."""
    vdd = env["vdd"]
    supply = vdd if vdda is None else vdda
    bl, blb = (vdd, low) if write_one else (low, vdd)
    q, qb = (0, supply) if write_one else (supply, 0)
    edge = "rise" if write_one else "fall"
    return f"""* write margin, low bitline {1e3 * low:.0f} mV, VDDA {1e3 * supply:.1f} mV, write {int(write_one)}
.include {env['header']}
.include {env['netlist']}
Vdda VDDA 0 {supply:.6f}
Vbl BL 0 {bl}
Vblb BLB 0 {blb}
Vwl WL 0 0
Xcell BL BLB WL VDDA 0 bitcell
.nodeset v(xcell.q)={q} v(xcell.qb)={qb}
.control
dc Vwl 0 {vdd + OVERDRIVE:.4f} {STEP}
meas dc held find v(xcell.q) at=0
meas dc flip when v(xcell.q)=v(xcell.qb) {edge}=1
.endc
.end
"""


def write_margin(env, low, write_one, name, vdda=None):
    """VDD minus the wordline level at which the cell flips, in volts. A cell that does
    not start in its state, or does not flip by VDD + OVERDRIVE, raises."""
    vdd = env["vdd"]
    log = ngspice.run(sweep_deck(env, low, write_one, vdda), env["dir"], name)
    found = ngspice.measures(log, ["held", "flip"])
    start = found["held"]
    if (start < 0.5 * vdd) != write_one:
        raise ngspice.SimulationError(f"{name}: the cell did not start in its state (Q = {start:.3f} V)")
    return vdd - found["flip"]


def margins(env):
    """Worse of the two write directions at each NBL level, in volts."""
    found = {}
    for level in NBL_LEVELS_MV:
        both = [write_margin(env, 1e-3 * level, one, f"wm_nbl{-level}_write{int(one)}") for one in (False, True)]
        found[level] = min(both)
    return found


def leak_deck(env):
    """Hold with WL low and both bitlines precharged; Q high."""
    vdd = env["vdd"]
    return f"""* cell leakage
.include {env['header']}
.include {env['netlist']}
Vdda VDDA 0 {vdd}
Vbl BL 0 {vdd}
Vblb BLB 0 {vdd}
Vwl WL 0 0
Xcell BL BLB WL VDDA 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.control
op
let leak = -(i(vdda) + i(vbl) + i(vblb) + i(vwl))
let hold = v(xcell.q)
print hold leak
.endc
.end
"""


def leakage(env):
    """Current drawn from every supply of one holding cell, in amperes."""
    found = ngspice.measures(ngspice.run(leak_deck(env), env["dir"], "leak"), ["hold", "leak"])
    if found["hold"] < 0.5 * env["vdd"]:
        raise ngspice.SimulationError("leak: the cell did not hold Q high")
    return found["leak"]


def model_write_margin(corner, temp, vdd, nbl_code, bst_code, folder=MODEL_DATA):
    """The margin model's mean write margin in volts, drawn straight between the committed
    0 C and 85 C files of the corner."""
    cold, hot = (from_json((Path(folder) / f"{corner}_{t}C.json").read_text()) for t in (0, 85))
    share = min(max(temp / 85.0, 0.0), 1.0)
    return (1 - share) * cold.mean("wm", vdd, nbl_code, bst_code) + share * hot.mean("wm", vdd, nbl_code, bst_code)


def main():
    try:
        env = ngspice.environment()
        found = margins(env)
        chosen = codes.emulate(env["dir"])
        timing = phases.of_bench(env)

        # Under the calibrated codes the cell sits on the boosted VDDA as WL opens (the lowest
        # that the boost holds under WL with no cell fighting it; a slow write drains it
        # further). The low bitline is the level that the NBL still holds one flip time after
        # its deepest point, since the coupled pulse decays as the written columns pull on the
        # line and a cell needs it for as long as it takes to flip.
        vdda, _ = run_boost(env, chosen.bst, timing)
        _, held, _, _ = run_sequence(env, chosen.nbl, timing)
        level = min(held, 0.0)
        coded = min(write_margin(env, level, one, f"wm_code_write{int(one)}", vdda) for one in (False, True))
        leak = leakage(env)
    except (ngspice.SimulationError, codes.CodesError) as failure:
        print(f"wm: {failure}", file=sys.stderr)
        return 1

    # Without a readable model the gap is left out, so that its row fails as not measured
    # while the margins above still count.
    try:
        model = model_write_margin(env["corner"], env["temp"], env["vdd"], chosen.nbl, chosen.bst)
    except (OSError, ModelError) as failure:
        print(f"wm: no margin model: {failure}", file=sys.stderr)
        model = None

    for level_mv, margin in found.items():
        name = "margin_mv" if level_mv == 0 else f"margin_nbl{-level_mv}_mv"
        print(f"{name} = {1e3 * margin:.1f}")
    print(f"nbl_code = {chosen.nbl}")
    print(f"bst_code = {chosen.bst}")
    print(f"vdda_mv = {1e3 * vdda:.1f}")
    print(f"nbl_level_mv = {1e3 * level:.1f}")
    print(f"margin_code_mv = {1e3 * coded:.1f}")
    if model is not None:
        print(f"model_wm_mv = {1e3 * model:.1f}")
        print(f"model_gap_mv = {1e3 * (model - coded):.1f}")
    print(f"leak_pa = {1e12 * leak:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
