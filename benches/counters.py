#!/usr/bin/env python3
"""Ring counters of the synthesised start-up logic on transistors, clocked by the monitor rings."""
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from agola import codes, gates, ngspice  # noqa: E402

COUNTERS = ("count_n", "count_p")
BITS = 7
EDGE = 0.1e-9
WIRE_LOAD = codes.WIRE_LOAD

# reset, then three fast CLK edges to release the reset synchroniser; CLK then stays low
T_RELEASE = 2e-9
CLOCK_RISES = (5e-9, 10e-9, 15e-9)
CLOCK_HIGH = 2e-9
T_ON = 25e-9
# 200 ns keeps the five-corner run at 0.76 V cheap, but its counts of 7 to 15 leave bits 4 to 6
# still; the whole window of 16 CLK cycles ($SIGNOFF_WINDOW_NS = 1000, set by the row's at) takes
# the fastest ring's counter to about 90.
WINDOW = 200e-9
WHOLE_WINDOW = codes.WINDOW_CYCLES / codes.CLOCK_HZ
# A ring at 0.76 V takes under 20 ns to come to rest once RO_EN falls, so the flops are read
# well after their last clock.
SETTLE = 45e-9

PORTS = {"clk": "clk", "rst_n": "rst_n", "ro_n": "ro_n", "ro_p": "ro_p"}

# A ring that does not run gives no edges and a counter that stays at 0, which would read as
# nothing missed. The slowest ring at 0.76 V (ss_cold) gives 7 edges in the window.
MIN_EDGES = 4


class CountersError(RuntimeError):
    pass


def rising_edges(times, values, threshold):
    """Rising crossings of threshold in a sampled waveform."""
    if len(times) != len(values) or len(times) < 2:
        raise CountersError("waveform has fewer than two points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CountersError("waveform times do not rise")
    return sum(before < threshold <= after for before, after in zip(values, values[1:]))


def register_value(levels, vdd):
    """Bits 0 upwards as voltages; a level between 10% and 90% of VDD raises."""
    value = 0
    for bit, level in enumerate(levels):
        if 0.1 * vdd < level < 0.9 * vdd:
            raise CountersError(f"bit {bit} sits at {level:.3f} V")
        value |= (level >= 0.5 * vdd) << bit
    return value


def window_length(text):
    """The window in seconds from $SIGNOFF_WINDOW_NS (text, None when unset): WINDOW when unset,
    else a number of ns up to the whole window; anything else raises."""
    if text is None:
        return WINDOW
    try:
        window = float(text) * 1e-9
    except ValueError:
        raise CountersError(f"window_ns {text!r} is not a number") from None
    if not 0 < window <= WHOLE_WINDOW * (1 + 1e-9):
        raise CountersError(f"window_ns {text} is outside 0 to {WHOLE_WINDOW * 1e9:g} ns")
    return window


def check_running(edges, name, window=WINDOW):
    """A ring with fewer than MIN_EDGES rising edges in the window raises."""
    if edges < MIN_EDGES:
        raise CountersError(f"{name} rose {edges} times in {window * 1e9:g} ns, at least {MIN_EDGES} expected")
    return edges


def missed_edges(edges_n, count_n, edges_p, count_p):
    return abs(edges_n - count_n) + abs(edges_p - count_p)


def read_waves(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as err:
        raise CountersError(f"no waveform: {err}") from None
    header = lines[0].split()
    if header[1:] != list(names):
        raise CountersError(f"{path} holds {header[1:]}, not {list(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise CountersError(f"{path} line {number}: {len(fields)} columns")
        try:
            for column, text in zip(columns, fields):
                column.append(float(text))
        except ValueError:
            raise CountersError(f"{path} line {number}: {line.strip()[:40]!r}") from None
    return columns[0], dict(zip(names, columns[1:]))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4e} {level:g}" for time, level in points) + ")"


def step(times, vdd, start_high=False):
    points, level = [(0.0, vdd if start_high else 0.0)], start_high
    for time in times:
        points += [(time, vdd if level else 0.0), (time + EDGE, 0.0 if level else vdd)]
        level = not level
    return pwl(points)


def deck(env, stdcells, logic, ports, clock_nodes, window=WINDOW):
    vdd = env["vdd"]
    t_off = T_ON + window
    t_read = t_off + SETTLE
    clock = sorted([t for rise in CLOCK_RISES for t in (rise, rise + CLOCK_HIGH)])
    instance = " ".join(PORTS[port] for port in ports)
    lines = [
        f"AGOLA ring counters: monitor rings into the synthesised counters, {env['corner']}, {vdd} V, "
        f"{window * 1e9:g} ns window",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {stdcells}",
        f".include {logic}",
        "",
        "* Digital levels only: the whole-macro decks' reltol takes a quarter fewer iterations.",
        ".option reltol=1e-3",
        f"Vdd vddp 0 {vdd}",
        f"Vrst rst_in 0 {step([T_RELEASE], vdd)}",
        f"Vclk clk_in 0 {step(clock, vdd)}",
        f"Ven en_in 0 {step([T_ON, t_off], vdd)}",
        "Xbrst rst_n rst_in vddp 0 sg13g2_buf_1",
        "Xbclk clk clk_in vddp 0 sg13g2_buf_1",
        "Xen ro_en en_in vddp 0 sg13g2_buf_1",
        "",
        "Xmon ro_en ro_n ro_p vddp 0 monitor",
        f"Xwn ro_n 0 cparasitic c={WIRE_LOAD}",
        f"Xwp ro_p 0 cparasitic c={WIRE_LOAD}",
        f"Xlogic {instance} vddp 0 agola_counters",
        "",
    ]
    for name in COUNTERS:
        for bit in range(BITS):
            lines.append(f".meas tran {name}_q{bit} find v(xlogic.{name}{bit}) at={t_read:.4e}")
    for name in COUNTERS:
        lines.append(f".meas tran {name}_clock_end find v({clock_nodes[name]}) at={t_read:.4e}")
    vectors = " ".join(f"v({clock_nodes[name]})" for name in COUNTERS)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {t_read + 1e-9:.4e}",
        f"wrdata clocks.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors.split()


def clock_node(netlist, directions, name):
    """The deck node on the clock pin of every register of name."""
    nets = gates.clock_nets(netlist, directions, name)
    if len(nets) != 1:
        raise CountersError(f"{name} registers are clocked by {sorted(nets)}")
    net = nets.pop()
    return PORTS[net] if net in PORTS else f"xlogic.{gates.plain(net)}"


def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = ngspice.environment()
        window = window_length(os.environ.get("SIGNOFF_WINDOW_NS"))
        folder = env["dir"]
        logic = gates.write_subcircuit(folder, "agola_counters", COUNTERS)
        cells, flops = gates.count_cells(logic.netlist, logic.directions, logic.keep)
        ports = logic.ports
        unknown = [port for port in ports[:-2] if port not in PORTS]
        if unknown or ports[-2:] != ["VDD", "VSS"]:
            raise CountersError(f"counter subcircuit ports {ports}")
        clock_nodes = {name: clock_node(logic.netlist, logic.directions, name) for name in COUNTERS}
        text, vectors = deck(env, gates.kit_file(gates.KIT_SPICE), logic.path, ports[:-2], clock_nodes, window)
        (folder / "clocks.txt").unlink(missing_ok=True)
        log = ngspice.run(text, folder, "counters", minutes=20)
        names = [f"{name}_q{bit}" for name in COUNTERS for bit in range(BITS)]
        values = ngspice.measures(log, names + [f"{name}_clock_end" for name in COUNTERS])
        times, waves = read_waves(folder / "clocks.txt", vectors)

        vdd = env["vdd"]
        figures = {}
        for name, vector in zip(COUNTERS, vectors):
            rest = values[f"{name}_clock_end"]
            if 0.1 * vdd < rest < 0.9 * vdd:
                raise CountersError(f"{name} clock still at {rest:.3f} V when the flops are read")
            side = name[-1]
            figures[f"edges_{side}"] = check_running(rising_edges(times, waves[vector], vdd / 2), name, window)
            figures[f"count_{side}"] = register_value([values[f"{name}_q{bit}"] for bit in range(BITS)], vdd)
    except (CountersError, gates.GatesError, ngspice.SimulationError) as err:
        print(f"counters: {err}", file=sys.stderr)
        return 1

    print(f"counters: {cells} cells, {flops} flops of the synthesised logic on transistors, "
          f"rings run for {window * 1e9:g} ns")
    print(f"window_ns = {window * 1e9:g}")
    for name in ("edges_n", "edges_p", "count_n", "count_p"):
        print(f"{name} = {figures[name]}")
    print(f"missed_edges = {missed_edges(figures['edges_n'], figures['count_n'], figures['edges_p'], figures['count_p'])}")
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
