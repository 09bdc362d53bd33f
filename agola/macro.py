"""Deck parts shared by the benches that run the whole macro."""
import os
from pathlib import Path

from agola import snapshot

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
LEVELS = ["spice/array.spice", "spice/column.spice", "spice/agola.spice"]
Q_WIRE = "10f"

INPUTS = {"clk": "CLK", "rst_n": "RST_N", "rd": "RD", "wr": "WR", "pd": "PD",
          "nbl_c0": "NBL_C0", "nbl_c1": "NBL_C1", "bst_c0": "BST_C0", "bst_c1": "BST_C1",
          "readyi": "READYI", "ro_en": "RO_EN"}
INPUTS |= {f"a{i}": f"A{i}" for i in range(6)} | {f"d{i}": f"D{i}" for i in range(4)}
PORTS = ("VDD VSS CLK RST_N A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RD WR PD Q0 Q1 Q2 Q3 READY "
         "NBL_C0 NBL_C1 BST_C0 BST_C1 READYI RO_EN RO_N RO_P RSTL_N VDDP")


def cell_node(row, column):
    return f"xdut.xarr.xr{row}.xc{column}"


def head(env, title, waves, cells, state=None):
    """Models, netlists, supplies, input drivers, the macro, its loads and the initial state.
    The macro's own supply is VDD, so its current is the macro's alone. With state (node
    voltages of a snapshot), every node starts from it except the cells, which cells sets."""
    vdd = env["vdd"]
    lines = [f"* {title}, {env['corner']}, {vdd} V, {env['temp']} C",
             f".include {env['header']}", f".include {env['netlist']}", f".include {STDCELLS}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += ["", "* supplies: the macro's own, and the bench drivers'", "VDD vdd 0 {vdd}", "VDRV vdrv 0 {vdd}", ""]
    lines += waves.sources(INPUTS)
    lines += ["", "Xdut " + PORTS.replace("VDD VSS", "vdd 0", 1) + " agola", "", "* next stages"]
    for node in ["Q0", "Q1", "Q2", "Q3", "READY", "RO_N", "RO_P", "RSTL_N"]:
        lines.append(f"Xload_{node} {node}_n {node} vdrv 0 sg13g2_inv_1")
    for i in range(4):
        lines.append(f"Xwire_q{i} Q{i} 0 cparasitic c={Q_WIRE}")
    ic = [f"v({cell_node(r, c)}.q)={vdd * value:g} v({cell_node(r, c)}.qb)={vdd * (1 - value):g}"
          for (r, c), value in sorted(cells.items())]
    if state is not None:
        held = {f"{cell_node(r, c)}.{node}" for r, c in cells for node in ("q", "qb")}
        ic += snapshot.initial_state(state, keep=lambda node: node not in held)
        lines += ["", "* The run starts with uic from the state that the reset run left at READY, with the",
                  "* cells as the accesses before this segment leave them.",
                  ".ic " + "\n+ ".join(ic), ""]
        return lines
    ic += [f"v(xdut.qi{b})=0" for b in range(4)]
    ic += [f"v(vddp)={vdd:g} v(xdut.vdda)={vdd:g} v(xdut.nbl)=0"]
    for name, node in INPUTS.items():
        level = waves.points.get(name, [(0.0, 0)])[0][1]
        ic.append(f"v(xdrv_{name}.net1)={vdd * (1 - level):g} v({node})={vdd * level:g}")
    lines += ["", "* The run starts from these states with uic: an operating point with every cell held",
              "* did not converge (see the design notes), and RST_N is low for the first cycles anyway.",
              ".ic " + "\n+ ".join(ic), ""]
    return lines


# Integration settings, tried in this order on a deck that stops with "timestep too small".
# The stops come from a Newton iteration that diverges on a long step while the circuit
# switches: the kit's PSP model has no voltage limiting, the iterate runs to megavolts and
# returns NaN, and ngspice retries from that NaN (see the design notes). Breakpoints a
# nanosecond apart keep the steps short where the stops came: through a window after each
# access edge and through the start of the run, and through the first nanoseconds after the
# inputs change and after every falling CLK edge, where the control latches its inputs; the
# first setting also takes them half a nanosecond apart through the first 5 ns of an access,
# where the wordline rises and the bitlines split (the ff_hot stops came 2.7 ns after the edge,
# between two corners a nanosecond apart). Below the rail, where a written cell sits longer near
# its metastable point (tt, 0.7 V stopped 9.4 ns after the edge) and the self-timed phases run
# later (ss_cold, 0.7 V stopped 28.6 ns after a read's edge), the half steps run through the
# first 12 ns and the access window to 36 ns. With them, ngspice's own truncation tolerance
# (trtol=7) takes a third fewer Newton iterations than trtol=1.4; the stops are chaotic, so the
# fallbacks change both the step control and the window.
# Each entry: options, access window, window after each input change, half-step access window.
INTEGRATION = (
    ("method=gear reltol=1e-3 trtol=7", (0.0, 24e-9), (0.0, 4e-9), (0.0, 5e-9)),
    ("method=gear reltol=1e-3 trtol=1.4", (0.0, 36e-9), None, None),
    ("method=gear reltol=1e-4 trtol=7", (0.0, 36e-9), None, None),
)
BREAK_STEP = 1e-9
FINE_STEP = 0.5e-9
SUPPLY_RANGE = (0.76, 0.84)     # the specification's rail
FINE_BELOW_RAIL = (0.0, 12e-9)  # the first setting's half-step window below the rail
WINDOW_BELOW_RAIL = (0.0, 36e-9)  # and its access window there


def settings_for(vdd, decks):
    """The decks to try at a supply: every setting on the specification's rail; below it (the
    0.7 V stretch row, which gates nothing) the first setting alone. There nearly every segment
    stopped on the first setting and many on the second (design notes), and the fallbacks of
    five such runs cost more than CI's time limit, so a stop there ends the run as not finished."""
    return list(decks) if vdd >= SUPPLY_RANGE[0] - 1e-9 else list(decks)[:1]


def rising_edges(waves, name="clk"):
    wave = waves.points.get(name, [(0.0, 0)])
    return [time for (time, level), (_, before) in zip(wave[1:], wave) if level and not before]


def level_at(waves, name, time):
    """The level that waves drives on name at time (edges count from their start)."""
    found = 0
    for start, level in waves.points.get(name, [(0.0, 0)]):
        if start > time:
            break
        found = level
    return found


def access_edges(waves):
    """Rising CLK edges with a strobe up: the edges that start an access. Reset, calibration and
    power-down cycles switch little and get no breakpoints."""
    return [time for time in rising_edges(waves) if level_at(waves, "rd", time) or level_at(waves, "wr", time)]


def falling_edges(waves, name="clk"):
    wave = waves.points.get(name, [(0.0, 0)])
    return [time for (time, level), (_, before) in zip(wave[1:], wave) if before and not level]


def input_edges(waves):
    """Times where an input other than CLK changes, and the falling CLK edges, where the control
    latches the strobes, the address and READY whether or not they changed."""
    changes = {time for name, wave in waves.points.items() if name != "clk" for time, _ in wave[1:]}
    return sorted(changes | set(falling_edges(waves)))


def window_times(edges, window, step=BREAK_STEP):
    start, end = window
    count = int((end - start) / step + 0.5) + 1
    return {round(edge + start + k * step, 13) for edge in edges for k in range(count)}


def breakpoints(edges, window, step=BREAK_STEP, inputs=(), input_window=None, fine_window=None):
    """A PWL source on a node of its own with a corner every step from window[0] to window[1]
    after each edge, from the first step to window[1] after the start, through input_window
    after each input change, and every FINE_STEP through fine_window after each edge. It drives
    nothing but its resistor; ngspice only takes its corners as breakpoints."""
    end = window[1]
    times = window_times(edges, window, step)
    times |= {round(k * step, 13) for k in range(1, int(end / step + 0.5) + 1)}
    if input_window:
        times |= window_times(inputs, input_window, step)
    if fine_window:
        times |= window_times(edges, fine_window, FINE_STEP)
    times = sorted(times)
    points = " ".join(f"{time:.5e} {index % 2}" for index, time in enumerate(times))
    return [f"Vbreak break 0 pwl(0 0 {points})", "Rbreak break 0 1k"]


def transient(stop, integration):
    """A 0.1 ns print step keeps ngspice's first step at 10 ps, which the uic start needs;
    steps may grow to 5 ns between accesses."""
    return f".options {integration}\n.option acct\n.tran 0.1n {stop:.4e} 0 5n uic"


def decks(lines, stop, waves=None, access_end=None):
    """The deck once for each integration setting, in the order they are tried. With access_end
    (seconds after the edge, where the corner's write ends), the first setting's access window
    on the rail runs to it, and every other window at least to it."""
    edges = access_edges(waves) if waves else []
    inputs = input_edges(waves) if waves else []
    found = []
    below_rail = waves is not None and waves.vdd < SUPPLY_RANGE[0] - 1e-9
    for setting, window, input_window, fine_window in INTEGRATION:
        if fine_window and below_rail:
            window, fine_window = WINDOW_BELOW_RAIL, FINE_BELOW_RAIL
        if access_end is not None:
            on_rail_first = fine_window and not below_rail
            window = (window[0], access_end if on_rail_first else max(window[1], access_end))
        extra = breakpoints(edges, window, inputs=inputs, input_window=input_window,
                            fine_window=fine_window) if waves else []
        found.append("\n".join(lines + extra + ["", transient(stop, setting), ".end", ""]))
    return found


def saves(extra=()):
    """Only what the measures read: the outputs, every storage node and the supply current.
    Saving all 9,000 node voltages took gigabytes a run."""
    nodes = [f"v(Q{b})" for b in range(4)] + [f"v({cell_node(r, c)}.{node})" for r in range(16)
                                               for c in range(16) for node in ("q", "qb")]
    nodes += list(extra) + ["i(VDD)"]
    return [".save " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8)]


def cell_measures(at):
    """Both storage nodes of every cell at one time; cell_levels() turns them into q - qb."""
    lines = []
    for r in range(16):
        for c in range(16):
            for node in ("q", "qb"):
                lines.append(f".meas tran {node}{r}_{c} find v({cell_node(r, c)}.{node}) at={at:.4e}")
    return lines


def cell_names():
    return [f"{node}{r}_{c}" for r in range(16) for c in range(16) for node in ("q", "qb")]


def cell_levels(values):
    return {(r, c): values[f"q{r}_{c}"] - values[f"qb{r}_{c}"] for r in range(16) for c in range(16)}
