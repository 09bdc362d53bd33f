#!/usr/bin/env python3
"""A 1 and a 0 read through one bit's column periphery under mismatch."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agola import ngspice  # noqa: E402
from agola.stimulus import Waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# column 0: rows 0 and 1 are read, rows 2 and 3 stay half-selected on the same bitlines
STORED = (1, 0, 0, 1)
READS = (0, 1)

# Read timing (s) from the control bench at ss_cold, 0.76 V, schematic: SAE rises 4.14 ns
# after WL, and WL falls 1.72 ns after SAE. Precharge and SAE release as in the column slice.
PERIOD = 20e-9
PRE_OFF = 0.5e-9
WL_RISE = 1.5e-9
SAE_AFTER_WL = 4.14e-9
WL_AFTER_SAE = 1.72e-9
SAE_WIDTH = 3e-9
STEP = 0.5e-9

# Q is judged just before the next access, the cells at the end of the run.
JUDGE_BEFORE_END = 1e-9

# selected bitline: 6 fF of wire and 12 more pass-gate drains at about 0.1 fF each;
# unselected columns: wire and 16 drains each
WIRE_AND_DRAINS = "7.2f"
UNSELECTED = "8f"
WORDLINE = "13f"


def waves(vdd):
    w = Waves(vdd)
    for index, row in enumerate(READS):
        start = (index + 0.5) * PERIOD
        wl_on = start + WL_RISE
        sae_on = wl_on + SAE_AFTER_WL
        wl_off = sae_on + WL_AFTER_SAE
        w.set("pre_n", start + PRE_OFF, 1)
        w.set(f"wl{row}", wl_on, 1)
        w.set("sae", sae_on, 1)
        w.set(f"wl{row}", wl_off, 0)
        w.set("sae", sae_on + SAE_WIDTH, 0)
        w.set("pre_n", wl_off + STEP, 0)
    return w


def deck(env):
    vdd = env["vdd"]
    stop = (len(READS) + 0.5) * PERIOD
    lines = [
        f"* read under mismatch, {env['corner']}, {vdd} V",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/column.spice'}",
        f".include {STDCELLS}",
        "VDD vdd 0 {vdd}",
        "VDRV vdrv 0 {vdd}",
        "Vlow low 0 0",
    ]
    lines += waves(vdd).sources({name: name for name in ["pre_n", "sae"] + [f"wl{row}" for row in READS]})

    # column 0 cells; columns 1 to 3 are precharged capacitance
    for row in range(len(STORED)):
        wordline = f"wl{row}" if row in READS else "0"
        lines.append(f"Xc{row} bl0 blb0 {wordline} vdd 0 bitcell")
    lines += [f"Xwbl bl0 0 cparasitic c={WIRE_AND_DRAINS}", f"Xwblb blb0 0 cparasitic c={WIRE_AND_DRAINS}"]
    for column in (1, 2, 3):
        lines.append(f"Xwbl{column} bl{column} 0 cparasitic c={UNSELECTED}")
        lines.append(f"Xwblb{column} blb{column} 0 cparasitic c={UNSELECTED}")
    lines += [f"Xwwl{row} wl{row} 0 cparasitic c={WORDLINE}" for row in READS]

    # One bit of periphery with column 0 selected for reading. The NBL line sits on its
    # generator's clamp, as in every read.
    lines += [
        "Xcol bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_n low vdd vdd vdd"
        " low low low low vdd vdd vdd vdd sae low low q nbl vdd 0 column",
        "Xnbl low low low low nbl vdd vdd 0 nblgen",
        "Xwnbl nbl 0 cparasitic c=15f",
        "Xqload q_n q vdrv 0 sg13g2_inv_1",
        "Xwq q 0 cparasitic c=10f",
    ]

    ic = [f"v(xc{row}.q)={vdd * value:g} v(xc{row}.qb)={vdd * (1 - value):g}" for row, value in enumerate(STORED)]
    ic += ["v(q)=0", f"v(xcol.xsa.qk)={vdd:g}"] + [f"v({side}{k})={vdd:g}" for k in range(4) for side in ("bl", "blb")]
    lines += [".ic " + "\n+ ".join(ic)]

    for index in range(len(READS)):
        lines.append(f".meas tran out{index} find v(q) at={(index + 1.5) * PERIOD - JUDGE_BEFORE_END:.4e}")
    for row in range(len(STORED)):
        for node in ("q", "qb"):
            lines.append(f".meas tran c{node}{row} find v(xc{row}.{node}) at={stop - JUDGE_BEFORE_END:.4e}")
    saved = " ".join(f"v(xc{row}.q) v(xc{row}.qb)" for row in range(len(STORED)))
    lines += [
        f".meas tran split0 find par('v(bl0)-v(blb0)') when v(sae)={vdd / 2:g} rise=1",
        f".meas tran split1 find par('v(bl0)-v(blb0)') when v(sae)={vdd / 2:g} rise=2",
        ".save v(q) v(sae) v(bl0) v(blb0) " + saved,
        ".option acct",
        f".tran 0.1n {stop:.4e} 0 0.5n",
        ".end",
        "",
    ]
    return "\n".join(lines)


def count_fails(values, vdd):
    """Reads that return the wrong value, and cells that lost their value."""
    fails = sum((values[f"out{index}"] > vdd / 2) != bool(STORED[row]) for index, row in enumerate(READS))
    fails += sum((values[f"cq{row}"] > values[f"cqb{row}"]) != bool(value) for row, value in enumerate(STORED))
    return fails


def main():
    try:
        env = ngspice.environment()
        log = ngspice.run(deck(env), env["dir"], "read_mc")
        names = [f"out{index}" for index in range(len(READS))] + ["split0", "split1"]
        names += [f"c{node}{row}" for row in range(len(STORED)) for node in ("q", "qb")]
        values = ngspice.measures(log, names)
    except ngspice.SimulationError as failure:
        print(f"read_mc: {failure}", file=sys.stderr)
        return 1
    print(f"fails = {count_fails(values, env['vdd'])}")
    print(f"split_mv = {1e3 * min(abs(values['split0']), abs(values['split1'])):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
