"""The control's own phases after the rising CLK, for the block benches that stand in for it."""
import csv
import itertools
import math
import re
from dataclasses import astuple, dataclass, fields
from pathlib import Path

from agola import macro, ngspice
from agola.stimulus import PERIOD, Waves

TABLE = macro.ROOT / "model" / "data" / "phases.csv"

WORDLINE_LOAD = "15f"      # 32 pass gates and 8 fF of wire
PRECHARGE_LOAD = "40f"     # 16 precharge cells and wire
BITLINE_LOAD = "10f"       # 6 fF of wire and the 15 other cells of the column
Q_LOAD = "10f"
SPAN_LOAD = "8f"          # across the four column groups, or from the control to an assist
PREDECODE_LOAD = "4f"
SPAN_NETS = ("WE2", "BST_EN", "DL0", *(f"{name}{k}" for name in ("WSEL", "WSEL_N", "RSEL_N") for k in range(4)))

# reset released early, then a write on the first edge; below 0.7 V the write ends more than
# 10 ns after CLK falls at ss_cold, so the run goes on longer there
T_RESET = 4e-9
FIRST_EDGE = 8e-9
TAIL = 10e-9
SLOW_TAIL = 25e-9
SLOW_BELOW = 0.7


@dataclass(frozen=True)
class Phases:
    """Each phase of a write in ns after its rising CLK, at 50% of VDD."""
    write_bst_rise: float
    write_we1_rise: float
    write_wl_rise: float
    write_we2_rise: float
    write_wl_fall: float
    write_we2_fall: float
    write_bst_fall: float
    write_we1_fall: float

    def check(self):
        order = (self.write_bst_rise, self.write_wl_rise, self.write_we2_rise, self.write_wl_fall,
                 self.write_bst_fall)
        if not all(math.isfinite(x) and x > 0 for x in order) or list(order) != sorted(order):
            raise ngspice.SimulationError(f"write phases out of order: {order}")
        if not self.write_we1_rise < self.write_wl_fall < self.write_we1_fall:
            raise ngspice.SimulationError("WE1 does not enclose the write wordline")
        return self


NAMES = tuple(f.name for f in fields(Phases))

# phase: (node, edge, count of that edge since the start)
EDGES = {
    "write_bst_rise": ("BST_EN", "rise", 1), "write_we1_rise": ("WE1", "rise", 1),
    "write_wl_rise": ("WL", "rise", 1), "write_we2_rise": ("WE2", "rise", 1),
    "write_wl_fall": ("WL", "fall", 1), "write_we2_fall": ("WE2", "fall", 1),
    "write_bst_fall": ("BST_EN", "fall", 1), "write_we1_fall": ("WE1", "fall", 1),
}


def control_lines(vdd):
    """The control with its decoders, one wordline driver, bit 0's column group and the loads
    that the macro hangs on them. Its inputs are the nodes CLK, RSTC_N, READYI, RD, WR, A0-A5
    and D0-D3."""
    address = " ".join(f"A{i}" for i in range(6))
    data = " ".join(f"D{i}" for i in range(4))
    lines = [f".include {macro.STDCELLS}", f".include {macro.ROOT / 'spice/column.spice'}",
             "VDD vdd 0 {vdd}", "VDRV vdrv 0 {vdd}",
             f"Xctl CLK RSTC_N READYI {address} {data} RD WR COL0 COL1 COL2 COL3 AR0 AR1 AR2 AR3 AR4 AR5",
             "+ DL0 DL1 DL2 DL3 WLEN PRE_N SAE WE1 WE2 BST_EN RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3",
             "+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 vdd 0 control",
             "Xcol AR0 AR1 COL0 COL1 COL2 COL3 vdd 0 predecoder",
             "Xwl vdd vdd WLEN 0 WL vdd 0 wldriver",
             f"Xwire_wl WL 0 cparasitic c={WORDLINE_LOAD}",
             f"Xwire_pre PRE_N 0 cparasitic c={PRECHARGE_LOAD}",
             "Xload_bst BST_EN_n BST_EN vdd 0 sg13g2_inv_4",
             "Xload_we2 WE2_n WE2 vdd 0 sg13g2_inv_2",
             "",
             "* wires as the macro estimates them by span",
             *[f"Xwire_{net.lower()} {net} 0 cparasitic c={SPAN_LOAD}" for net in SPAN_NETS],
             *[f"Xwire_{net.lower()} {net} 0 cparasitic c={PREDECODE_LOAD}" for net in ("AR0", "AR1")],
             "",
             "* bit 0's column group with a cell on each column, its sense amplifier loaded as in the macro",
             "Xbit0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3",
             "+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL_N0 WSEL_N1 WSEL_N2 WSEL_N3 SAE WE1 DL0 QI 0 vdd 0 column"]
    for c in range(4):
        lines += [f"Xcell{c} BL{c} BLB{c} WL vdd 0 bitcell",
                  f"Xwire_bl{c} BL{c} 0 cparasitic c={BITLINE_LOAD}",
                  f"Xwire_blb{c} BLB{c} 0 cparasitic c={BITLINE_LOAD}"]
    lines += ["Xload_q QI_n QI vdd 0 sg13g2_inv_1", f"Xwire_q QI 0 cparasitic c={Q_LOAD}",
              ".ic " + " ".join(f"v(xcell{c}.q)=0 v(xcell{c}.qb)={vdd:g}" for c in range(4))]
    address_sources = [f"V{a} {a} 0 0" for a in address.split()] + [f"V{d} {d} 0 0" for d in data.split()[1:]]
    return lines + address_sources


def deck(env):
    """A write of 1 on the first edge after reset."""
    vdd = env["vdd"]
    waves = Waves(vdd)
    waves.clock("clk", FIRST_EDGE, 1)
    waves.set("rstc_n", T_RESET, 1)
    waves.set("readyi", T_RESET, 1)
    waves.set("wr", T_RESET + 1e-9, 1)
    waves.set("d0", T_RESET + 1e-9, 1)
    pins = {"clk": "CLK", "rstc_n": "RSTC_N", "readyi": "READYI", "rd": "RD", "wr": "WR", "d0": "D0"}
    half = vdd / 2
    lines = [f"* AGOLA control phases, {env['corner']}, {vdd} V, {env['temp']} C",
             f".include {env['header']}", f".include {env['netlist']}"]
    lines += control_lines(vdd) + waves.sources(pins)
    lines.append(f".meas tran clk_write when v(CLK)={half:g} rise=1")
    for name, (node, edge, count) in EDGES.items():
        lines.append(f".meas tran {name} when v({node})={half:g} {edge}={count}")
    stop = FIRST_EDGE + PERIOD / 2 + (TAIL if vdd >= SLOW_BELOW else SLOW_TAIL)
    lines += [".save " + " ".join(f"v({node})" for node in ("CLK", "BST_EN", "WE1", "WE2", "WL")),
              f".tran 0.1n {stop:.4e}", ".end", ""]
    return "\n".join(lines)


def measure(env, name="phases"):
    """Runs the control at the bench's corner and supply and returns its phases."""
    log = ngspice.run(deck(env), env["dir"], name)
    values = ngspice.measures(log, ["clk_write", *NAMES])
    return Phases(**{phase: 1e9 * (values[phase] - values["clk_write"]) for phase in NAMES}).check()


# the committed table, generated by model/collect.py from the phases bench

def read_table(path=TABLE):
    """{(corner, vdd, temp): Phases}; a missing or garbled table raises."""
    try:
        rows = list(csv.DictReader(line for line in Path(path).open() if not line.startswith("#")))
    except OSError as failure:
        raise ngspice.SimulationError(f"phase table: {failure}") from None
    found = {}
    for row in rows:
        try:
            key = (row["corner"], float(row["vdd_v"]), float(row["temp_c"]))
            found[key] = Phases(**{name: float(row[name]) for name in NAMES}).check()
        except (KeyError, ValueError, TypeError):
            raise ngspice.SimulationError(f"phase table: bad row {row}") from None
    if not found:
        raise ngspice.SimulationError("phase table: no rows")
    return found


def _between(values, x):
    """Index of the lower neighbour and the weight of the upper one; x outside raises."""
    if not values[0] - 1e-9 <= x <= values[-1] + 1e-9:
        raise ngspice.SimulationError(f"{x:g} outside the phase table's {values[0]:g} to {values[-1]:g}")
    if len(values) == 1:
        return 0, 0.0
    i = max(0, min(len(values) - 2, sum(v <= x for v in values) - 1))
    return i, (x - values[i]) / (values[i + 1] - values[i])


def lookup(corner, vdd, temp, table=None):
    """Phases at one corner, drawn straight between the table's supplies and temperatures."""
    table = read_table() if table is None else table
    supplies = sorted({k[1] for k in table if k[0] == corner})
    temps = sorted({k[2] for k in table if k[0] == corner})
    if not supplies:
        raise ngspice.SimulationError(f"phase table has no {corner}")
    i, a = _between(supplies, vdd)
    j, b = _between(temps, temp)
    total = [0.0] * len(NAMES)
    for (di, wa), (dj, wb) in itertools.product(((0, 1 - a), (1, a)), ((0, 1 - b), (1, b))):
        if wa * wb == 0:
            continue
        key = (corner, supplies[i + di], temps[j + dj])
        if key not in table:
            raise ngspice.SimulationError(f"phase table has no {corner} at {key[1]:g} V, {key[2]:g} C")
        total = [t + wa * wb * x for t, x in zip(total, astuple(table[key]))]
    return Phases(*total).check()


def of_bench(env):
    """Phases at the bench's own corner, supply and temperature, from the committed table."""
    return lookup(env["corner"], env["vdd"], env["temp"])


# generator of the committed table (make code-table)

def collect(runs, out=TABLE):
    """Gathers the phases bench's printout from a `signoff sim` folder into the table."""
    rows = []
    for folder in sorted((Path(runs) / "spec" / "phases").iterdir()):
        header = (folder / "header.spice").read_text()
        corner = header.split()[1]
        temp = re.search(r"^\.temp\s+(\S+)", header, re.M)
        vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M)
        log = (folder / "command.log").read_text()
        values = {name: re.findall(rf"^{name}_ns = (\S+)$", log, re.M) for name in NAMES}
        if not temp or not vdd or any(len(found) != 1 for found in values.values()):
            raise ngspice.SimulationError(f"{folder}: no corner, supply, temperature or phases")
        timing = Phases(**{name: float(found[0]) for name, found in values.items()}).check()
        rows.append((corner, float(vdd.group(1)), float(temp.group(1)), *astuple(timing)))
    with Path(out).open("w", newline="") as handle:
        handle.write("# generated by agola/phases.py (make code-table) from the phases bench; ns after CLK\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "vdd_v", "temp_c", *NAMES])
        writer.writerows(sorted(rows))
    return len(rows)


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 2:
        print("usage: python3 -m agola.phases PHASES_RUNS", file=sys.stderr)
        sys.exit(2)
    print(f"phases: {collect(sys.argv[1])} rows in {TABLE}")
