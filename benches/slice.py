#!/usr/bin/env python3
"""Column slice: write 1, read, write 0, read on one bit's column group with the real periphery."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agola import codes, ngspice
from agola.stimulus import PERIOD, Waves

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROWS, COLUMNS = 16, 4
ACCESS_ROW = 0

# control phases after the rising clock, in seconds
PRE_OFF = 0.5e-9
WL_RISE = 1.5e-9
SAE_AFTER_WL = 1.0e-9
WL_AFTER_SAE = 0.5e-9
SAE_WIDTH = 3e-9
WE2_AFTER_WL = 2e-9
WL_WRITE = 10e-9
STEP = 0.5e-9

ACCESSES = [(True, 1), (False, 1), (True, 0), (False, 0)]


def initial_cells():
    """Every cell differs from its neighbours; the accessed cell starts at 0, so the first write flips it."""
    state = {(row, column): (row + column) % 2 for row in range(ROWS) for column in range(COLUMNS)}
    state[ACCESS_ROW, 0] = 0
    return state


def waves(vdd):
    w = Waves(vdd)
    # inputs that idle high, or start high
    w.points["wsel_n0"] = [(0.0, 1)]
    w.points["d"] = [(0.0, ACCESSES[0][1])]
    for index, (write, data) in enumerate(ACCESSES):
        start = (index + 0.5) * PERIOD
        if write and index:
            w.set("d", start - PERIOD / 2, data)
        w.set("pre_n", start + PRE_OFF, 1)
        wl_on = start + WL_RISE
        w.set("wl0", wl_on, 1)
        if write:
            w.set("rsel_n0", start + PRE_OFF, 1)
            w.set("wsel0", start + PRE_OFF, 1)
            w.set("wsel_n0", start + PRE_OFF, 0)
            w.set("we1", start + PRE_OFF, 1)
            w.set("we2", wl_on + WE2_AFTER_WL, 1)
            wl_off = wl_on + WL_WRITE
            w.set("wl0", wl_off, 0)
            w.set("we2", wl_off + STEP, 0)
            done = wl_off + 2 * STEP
            for name, level in (("we1", 0), ("wsel0", 0), ("wsel_n0", 1), ("rsel_n0", 0)):
                w.set(name, done, level)
        else:
            sae_on = wl_on + SAE_AFTER_WL
            w.set("sae", sae_on, 1)
            wl_off = sae_on + WL_AFTER_SAE
            w.set("wl0", wl_off, 0)
            w.set("sae", sae_on + SAE_WIDTH, 0)
            done = wl_off + STEP
        w.set("pre_n", done, 0)
    return w


def deck(env, found):
    vdd = env["vdd"]
    half = vdd / 2
    w = waves(vdd)
    stop = (len(ACCESSES) + 0.5) * PERIOD
    code = {0: "0", 1: "vdd"}
    lines = [
        f"* column slice, {env['corner']}, {vdd} V",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice/column.spice'}",
        f".include {STDCELLS}",
        "",
        "* supplies: VDDA, VDDP and VDD are one rail here, with no boost",
        "VDD vdd 0 {vdd}",
        "VDRV vdrv 0 {vdd}",
        "",
    ]
    lines += w.sources({name: name for name in
                        ("pre_n", "rsel_n0", "wsel0", "wsel_n0", "we1", "we2", "sae", "wl0", "d")})

    lines += ["", "* four columns of 16 cells, only row 0 is accessed"]
    for column in range(COLUMNS):
        for row in range(ROWS):
            wordline = "wl0" if row == ACCESS_ROW else "0"
            lines.append(f"Xc{row}_{column} bl{column} blb{column} {wordline} vdd 0 bitcell")
        lines.append(f"Xwbl{column} bl{column} 0 cparasitic c=6f")
        lines.append(f"Xwblb{column} blb{column} 0 cparasitic c=6f")

    lines += ["", "* the other 12 cells of row 0 load the wordline; their bitlines sit at VDD"]
    lines += [f"Xrow{k} vdd vdd wl0 vdd 0 bitcell" for k in range(12)]
    others = [f"v(xrow{k}.q)={vdd * (k % 2):g} v(xrow{k}.qb)={vdd * (1 - k % 2):g}" for k in range(12)]
    lines.append("Xwwl0 wl0 0 cparasitic c=8f")

    lines += ["", "* one bit of periphery, column 0 selected on every access",
              "Xcol bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_n rsel_n0 vdd vdd vdd"
              " wsel0 0 0 0 wsel_n0 vdd vdd vdd sae we1 d q nbl vdd 0 column",
              f"Xnbl we2 {code[found.nbl & 1]} {code[found.nbl >> 1 & 1]} 0 nbl vdd vdd 0 nblgen",
              "* NBL line: its wire and the other three bits' written bitlines, as capacitance only",
              "Xwnbl nbl 0 cparasitic c=15f",
              "Xbits nbl 0 cparasitic c=30f",
              "",
              "* Q drives the output isolation gate and its wire",
              "Xqload q_n q vdrv 0 sg13g2_inv_1",
              "Xwq q 0 cparasitic c=10f"]

    cells = initial_cells()
    ic = [f"v(xc{r}_{c}.q)={vdd * v:g} v(xc{r}_{c}.qb)={vdd * (1 - v):g}" for (r, c), v in sorted(cells.items())]
    ic += others + ["v(q)=0", f"v(xcol.xsa.qk)={vdd:g}"]
    lines += ["", ".ic " + "\n+ ".join(ic), ""]

    meas = []
    for index, (write, data) in enumerate(ACCESSES):
        start = (index + 0.5) * PERIOD
        if write:
            low = "blb0" if data else "bl0"
            meas.append(f".meas tran restore{index} trig v(pre_n) val={half:g} fall=1 td={start:.4e}"
                        f" targ v({low}) val={vdd - 0.01:g} rise=1 td={start + WL_RISE:.4e}")
            continue
        meas.append(f".meas tran q{index} find v(q) at={start + PERIOD - 2e-9:.4e}")
        meas.append(f".meas tran access{index} trig v(wl0) val={half:g} rise=1 td={start:.4e}"
                    f" targ v(q) val={half:g} cross=1 td={start:.4e}")
        meas.append(f".meas tran split{index} find par('v(bl0)-v(blb0)') when v(sae)={half:g} rise=1 td={start:.4e}")
    for (r, c) in sorted(cells):
        meas.append(f".meas tran c{r}_{c} find par('v(xc{r}_{c}.q)-v(xc{r}_{c}.qb)') at={stop - 1e-9:.4e}")
    lines += meas
    saved = " ".join(f"v(xc{r}_{c}.q) v(xc{r}_{c}.qb)" for (r, c) in sorted(cells))
    lines += ["", ".save v(q) v(wl0) v(sae) v(pre_n) v(bl0) v(blb0) " + saved, ".option acct", f".tran 1n {stop:.4e}", ".end", ""]
    return "\n".join(lines), stop


def statistic(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise ngspice.SimulationError(f"ngspice printed no '{name}'")
    return float(match.group(1))


def main():
    try:
        env = ngspice.environment()
        found = codes.emulate(env["dir"])
        text, stop = deck(env, found)
        log = ngspice.run(text, env["dir"], "slice")
        reads = [index for index, (write, _) in enumerate(ACCESSES) if not write]
        writes = [index for index, (write, _) in enumerate(ACCESSES) if write]
        cells = initial_cells()
        names = [f"q{i}" for i in reads] + [f"access{i}" for i in reads] + [f"split{i}" for i in reads]
        names += [f"restore{i}" for i in writes] + [f"c{r}_{c}" for (r, c) in sorted(cells)]
        values = ngspice.measures(log, names)
        points = statistic(log, "Accepted timepoints")
        seconds = statistic(log, "Total analysis time \\(seconds\\)")
    except (ngspice.SimulationError, codes.CodesError) as error:
        print(f"slice: {error}", file=sys.stderr)
        sys.exit(1)

    vdd = env["vdd"]
    fails = sum((values[f"q{i}"] > vdd / 2) != bool(ACCESSES[i][1]) for i in reads)
    final = dict(cells)
    final[ACCESS_ROW, 0] = [data for write, data in ACCESSES if write][-1]
    disturbed = sum((values[f"c{r}_{c}"] > 0) != bool(final[r, c]) for (r, c) in sorted(cells))
    print(f"fails = {fails}")
    print(f"disturbed = {disturbed}")
    print(f"nbl_code = {found.nbl}")
    print("points_per_cycle = %.0f" % (points * PERIOD / stop))
    print("cpu_s = %.1f" % seconds)
    print("t_access_ns = %.3f" % (max(values[f"access{i}"] for i in reads) * 1e9))
    print("restore_ns = %.3f" % (max(values[f"restore{i}"] for i in writes) * 1e9))
    print("bl_split_mv = %.1f" % (min(abs(values[f"split{i}"]) for i in reads) * 1e3))


if __name__ == "__main__":
    main()
