#!/usr/bin/env python3
"""Static write margin of the bit cell by wordline sweep, at each NBL level."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from agola import codes, ngspice  # noqa: E402
from nbl_fight import run_fight  # noqa: E402

NBL_LEVELS_MV = (0, -60, -120, -180)
OVERDRIVE = 0.4  # V above VDD, so that a cell needing more than VDD still flips and reads negative
STEP = 1e-3


def sweep_deck(env, low, write_one):
    """WL swept from 0 to VDD + OVERDRIVE with the low bitline at `low` and the other at VDD.
    A write of 0 pulls Q through BL, a write of 1 pulls QB through BLB."""
    vdd = env["vdd"]
    bl, blb = (vdd, low) if write_one else (low, vdd)
    q, qb = (0, vdd) if write_one else (vdd, 0)
    edge = "rise" if write_one else "fall"
    return f"""* write margin, low bitline {1e3 * low:.0f} mV, write {int(write_one)}
.include {env['header']}
.include {env['netlist']}
Vdda VDDA 0 {vdd}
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


def write_margin(env, low, write_one, name):
    """VDD minus the wordline level at which the cell flips, in volts. A cell that does
    not start in its state, or does not flip by VDD + OVERDRIVE, raises."""
    vdd = env["vdd"]
    log = ngspice.run(sweep_deck(env, low, write_one), env["dir"], name)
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


def main():
    try:
        env = ngspice.environment()
        found = margins(env)

        # The weak cell sees the line as loaded by four unflipped cells, so the margin
        # under the calibrated code is taken at the fight level, not the unloaded depth.
        code = codes.emulate(env["dir"]).nbl
        level, _ = run_fight(env, code)
        coded = min(write_margin(env, min(level, 0.0), one, f"wm_code_write{int(one)}") for one in (False, True))
        leak = leakage(env)
    except (ngspice.SimulationError, codes.CodesError) as failure:
        print(f"wm: {failure}", file=sys.stderr)
        return 1
    for level_mv, margin in found.items():
        name = "margin_mv" if level_mv == 0 else f"margin_nbl{-level_mv}_mv"
        print(f"{name} = {1e3 * margin:.1f}")
    print(f"nbl_code = {code}")
    print(f"nbl_level_mv = {1e3 * level:.1f}")
    print(f"margin_code_mv = {1e3 * coded:.1f}")
    print(f"leak_pa = {1e12 * leak:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
