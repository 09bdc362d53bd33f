#!/usr/bin/env python3
"""Sense amplifier input offset from one staircase transient per mismatch sample."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agola import ngspice

STEP_MV = 1.0
RANGE_MV = 75.0
PERIOD_NS = 8.0
SAE_DELAY_NS = 1.0
SAE_WIDTH_NS = 5.0
EDGE_NS = 0.1
COMMON_DROP_MV = 50.0
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def staircase(vdd):
    """Bitline levels a step: the differential climbs by STEP_MV each SAE period."""
    steps = int(round(2 * RANGE_MV / STEP_MV)) + 1
    differential = [(-RANGE_MV + k * STEP_MV) * 1e-3 for k in range(steps)]
    common = vdd - COMMON_DROP_MV * 1e-3
    bl = ["0 %.6f" % (common + differential[0] / 2)]
    blb = ["0 %.6f" % (common - differential[0] / 2)]
    for k in range(1, steps):
        t0 = k * PERIOD_NS
        bl.append("%gn %.6f %gn %.6f" % (t0, common + differential[k - 1] / 2, t0 + EDGE_NS, common + differential[k] / 2))
        blb.append("%gn %.6f %gn %.6f" % (t0, common - differential[k - 1] / 2, t0 + EDGE_NS, common - differential[k] / 2))
    return steps, " ".join(bl), " ".join(blb)


def deck(env, steps, bl, blb):
    stop = steps * PERIOD_NS
    half = env["vdd"] / 2
    return f"""* sense amplifier offset staircase
.include {env['header']}
.include {env['netlist']}
.include {STDCELLS}

VDD vdd 0 {{vdd}}
VBL bl 0 pwl({bl})
VBLB blb 0 pwl({blb})

* SAE through a buffer, one pulse a step
VSAE saei 0 pulse(0 {{vdd}} {SAE_DELAY_NS}n {EDGE_NS}n {EDGE_NS}n {SAE_WIDTH_NS}n {PERIOD_NS}n)
XSAE sae saei vdd 0 sg13g2_buf_1

* column 0 selected, the write driver released
XMUX bl blb vdd vdd vdd vdd vdd vdd 0 vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd sl slb vdd vdd vdd 0 colmux
XSA sl slb sae q vdd 0 senseamp
XQLOAD q 0 cparasitic c=10f

.ic v(q)=0 v(xsa.qk)={{vdd}}
.save v(q) v(bl) v(blb)
* The buffer's inner node stopped one sample on 'timestep too small' under trap.
.option method=gear

.control
tran 1n {stop}n
meas tran q_first find v(q) at={PERIOD_NS * 0.95}n
meas tran t_flip when v(q)={half} rise=1 td={PERIOD_NS}n
let dv_in = v(bl) - v(blb)
meas tran dv_flip find dv_in when v(q)={half} rise=1 td={PERIOD_NS}n
meas tran q_area integ v(q) from={PERIOD_NS}n to={stop}n
.endc
.end
"""


def offset_mv(found, vdd, steps):
    """Offset from the first step that reads 1. Q must then stay high, so its area is fixed
    by the flip time; a decision that flips back means the staircase crossed no single threshold."""
    if found["q_first"] > vdd / 2:
        raise ngspice.SimulationError("first decision is 1 at the most negative input")
    stop = steps * PERIOD_NS * 1e-9
    if abs(found["q_area"] - vdd * (stop - found["t_flip"])) > vdd * PERIOD_NS * 1e-9:
        raise ngspice.SimulationError("decision flipped back after the first flip")
    return found["dv_flip"] * 1e3 - STEP_MV / 2


def main():
    try:
        env = ngspice.environment()
        steps, bl, blb = staircase(env["vdd"])
        log = ngspice.run(deck(env, steps, bl, blb), env["dir"], "offset")
        found = ngspice.measures(log, ["q_first", "t_flip", "dv_flip", "q_area"])
        print("offset_mv = %.2f" % offset_mv(found, env["vdd"], steps))
    except ngspice.SimulationError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
