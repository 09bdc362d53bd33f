#!/usr/bin/env python3
"""Standby current: power-down in the middle of a write, CLK running, then wake, READY, and every cell checked."""
import bisect
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agola import codes, gates, macro, ngspice, pattern
from agola.stimulus import PERIOD, LogicWaves

KEPT = 0x3C         # written before power-down, read back after wake
LOST = 0x39         # the word whose write power-down interrupts
PD_AT = 3e-9        # after the access's CLK edge: WL is up, NBL about to fire
PD_LENGTH = 4e-6
WAVE = "standby_wave.txt"

# VDDP counts as settled once its slope stays below SETTLED_SLOPE over every SLOPE_SPAN back
# from the end of power-down (10 mV/us on VDDP's 3 pF is 30 nA). Spans and windows are whole
# CLK periods, so each edge sits at the same clock phase: CLK still runs, and its ripple of about
# 5 mV on VDDP read as 50 to 60 mV/us over 100 ns spans.
SETTLED_SLOPE = 10e-3 / 1e-6
SLOPE_SPAN = 4 * PERIOD
WINDOW = 4 * PERIOD
LEAST_SETTLED = 0.5e-6
WAKE_WINDOW = (0.0, 36e-9)
WAKE_STEP = 0.5e-9


class WaveError(ValueError):
    pass


def plan(ready_cycles):
    """Cycle numbers of each event; edge(k) is the k-th rising CLK."""
    first_ready = 2 + ready_cycles
    write_kept = first_ready + 1
    write_lost = write_kept + 1
    pd_cycles = int(PD_LENGTH / PERIOD)
    wake = write_lost + pd_cycles
    second_ready = wake + 1 + ready_cycles
    reads = [second_ready + 1 + k for k in range(4)]
    return first_ready, write_kept, write_lost, wake, second_ready, reads


def waves(vdd, found):
    first_ready, write_kept, write_lost, wake, second_ready, reads = plan(found.ready_cycles)
    edge = lambda k: PERIOD / 2 + k * PERIOD
    w = LogicWaves(vdd)
    # CLK runs through the whole power-down, as it may in use. It pauses only through the
    # calibration windows, which are not simulated: the macro's code inputs come from the code
    # emulation through gates on VDDP, and the synthesised logic beside it counts no ring edges.
    for first, last in ((0, 2), (first_ready - 1, wake + 1), (second_ready - 1, reads[-1] + 1)):
        w.clock("clk", edge(first), last - first + 1)
    w.set("rst_n", edge(1) + PERIOD / 2, 1)

    def logic(ready_at, on):
        for name, value in (("nbl_c0", found.nbl & 1), ("nbl_c1", found.nbl >> 1), ("bst_c0", found.bst & 1),
                            ("bst_c1", found.bst >> 1)):
            w.set(name, edge(ready_at) + 0.5e-9, value if on else 0)
        w.set("readyi", edge(ready_at) + 0.5e-9, 1 if on else 0)

    logic(first_ready, True)
    words = {write_kept: (KEPT, 0xA), write_lost: (LOST, 0x5)}
    for k, (address, data) in words.items():
        t = edge(k) - PERIOD / 2
        w.set("wr", t, 1)
        for bit in range(6):
            w.set(f"a{bit}", t, address >> bit & 1)
        for bit in range(4):
            w.set(f"d{bit}", t, data >> bit & 1)

    # Power-down in the middle of the second write. The logic's outputs clear through RSTL_N and
    # fall with VDDP; their sources follow a cycle later.
    pd_on = edge(write_lost) + PD_AT
    w.set("pd", pd_on, 1)
    w.set("wr", edge(write_lost) + PERIOD / 2, 0)
    w.set("readyi", edge(write_lost + 1), 0)
    for name in ("nbl_c0", "nbl_c1", "bst_c0", "bst_c1"):
        w.set(name, edge(write_lost + 1), 0)
    pd_off = edge(wake) - PERIOD / 2
    w.set("pd", pd_off, 0)

    # the wake sequencer releases the logic within a cycle; READY follows a calibration
    # the first read's strobe is latched at the READY edge and must wait for the next one
    logic(second_ready, True)
    for k, address in zip(reads, (KEPT, 0x00, 0x17, 0x2E)):
        t = edge(k - (k == reads[0])) - PERIOD / 2
        w.set("rd", t, 1)
        for bit in range(6):
            w.set(f"a{bit}", t, address >> bit & 1)
    w.set("rd", edge(reads[-1] + 1) - PERIOD / 2, 0)
    return w, edge, pd_on, pd_off, reads


# The synthesised start-up logic runs beside the macro on VDDP, so that its leakage and clock
# power in power-down are in the standby current. Its outputs only load inverters: the macro's
# code inputs keep the emulated drive above, since the calibration windows are not simulated.
LOGIC_INPUTS = {"clk": "CLK", "rst_n": "RSTL_N", "ro_n": "RO_N", "ro_p": "RO_P"}
LOGIC_OUTPUTS = ("ro_en", "nbl_code1", "nbl_code0", "bst_code1", "bst_code0", "ready")


def logic_lines(logic):
    ports = logic.ports[:-2]
    if logic.ports[-2:] != ["VDD", "VSS"] or sorted(ports) != sorted([*LOGIC_INPUTS, *LOGIC_OUTPUTS]):
        raise ngspice.SimulationError(f"start-up logic ports {logic.ports}")
    nodes = [LOGIC_INPUTS.get(port, f"logic_{port}") for port in ports]
    lines = ["", "* start-up logic, synthesised", f".include {logic.path}",
             f"Xlogic {' '.join(nodes)} VDDP 0 agola_startup"]
    lines += [f"Xload_logic_{port} logic_{port}_n logic_{port} VDDP 0 sg13g2_inv_1" for port in LOGIC_OUTPUTS]
    return lines


def read_wave(path, names):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"no waveform: {error}") from None
    if not lines or lines[0].split()[1:] != list(names):
        raise WaveError(f"{path} does not hold {list(names)}")
    times, columns = [], [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names) + 1:
            raise WaveError(f"{path} line {number}: {len(fields)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path} line {number}: {line.strip()[:40]!r}") from None
        if times and values[0] < times[-1]:
            raise WaveError(f"{path} line {number}: time runs backwards")
        times.append(values[0])
        for column, value in zip(columns, values[1:]):
            column.append(value)
    if len(times) < 2:
        raise WaveError(f"{path} holds fewer than two time points")
    return times, dict(zip(names, columns))


def value_at(times, values, time):
    """Linear interpolation; time must lie inside the wave."""
    if not times[0] <= time <= times[-1]:
        raise WaveError(f"{time:.4e} s lies outside the wave ({times[0]:.4e} to {times[-1]:.4e} s)")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def integral(times, values, start, end):
    """Trapezoidal integral from start to end, with both ends interpolated."""
    inside = [(t, v) for t, v in zip(times, values) if start < t < end]
    points = [(start, value_at(times, values, start)), *inside, (end, value_at(times, values, end))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def average(times, values, start, end):
    if end <= start:
        raise WaveError(f"empty window {start:.4e} to {end:.4e} s")
    return integral(times, values, start, end) / (end - start)


def settled_at(times, voltage, start, end, slope=SETTLED_SLOPE, span=SLOPE_SPAN):
    """The earliest time from which the voltage's slope over every span up to end stays below
    slope, stepping a span at a time; None where it never settles before end."""
    count = int((end - start) / span + 1e-9)
    if count < 1:
        raise WaveError(f"{start:.4e} to {end:.4e} s is shorter than one {span:.1e} s span")
    edges = [end - k * span for k in range(count, -1, -1)]
    levels = [value_at(times, voltage, edge) for edge in edges]
    found = None
    for index in range(count - 1, -1, -1):
        if abs(levels[index + 1] - levels[index]) / span >= slope:
            break
        found = edges[index]
    return found


def worst_window(times, values, start, end, width=WINDOW):
    """The largest average over consecutive windows of width, laid back from end, so the
    window that straddles start is left out; returns (average, window start)."""
    count = int((end - start) / width + 1e-9)
    if count < 1:
        raise WaveError(f"{start:.4e} to {end:.4e} s holds no {width:.1e} s window")
    found = [(average(times, values, end - (k + 1) * width, end - k * width), end - (k + 1) * width)
             for k in range(count)]
    return max(found)


def wake_breakpoints(edges):
    """Corners every WAKE_STEP through WAKE_WINDOW after PD falls and after the first CLK edges
    of the wake, on a source of their own. The first setting stopped there at ff_hot, while VDDP
    charges and the logic leaves reset (5.4 ns after PD fell with 1 ns corners from the first
    edge on, 1.6 ns after the second edge with 5 us of power-down); these edges start no access,
    so the shared access breakpoints miss them."""
    times = sorted(macro.window_times(edges, WAKE_WINDOW, WAKE_STEP))
    points = " ".join(f"{time:.5e} {index % 2}" for index, time in enumerate(times))
    return [f"Vwake wake_break 0 pwl(0 0 {points})", "Rwake wake_break 0 1k"]


def expected_cells():
    cells = pattern.initial_cells()
    for bit in range(4):
        cells[pattern.cell_of(KEPT, bit)] = 0xA >> bit & 1
    return cells


def main():
    env = ngspice.environment()
    found = codes.emulate(env["dir"])
    w, edge, pd_on, pd_off, reads = waves(env["vdd"], found)
    wake = plan(found.ready_cycles)[3]
    wake_edges = (wake, wake + 1)
    start = pattern.initial_cells()
    stop = edge(reads[-1] + 1) + 2e-9
    logic = gates.write_subcircuit(env["dir"])
    lines = macro.head(env, "AGOLA standby", w, start) + logic_lines(logic)
    for index, k in enumerate(reads):
        for bit in range(4):
            lines.append(f".meas tran r{index}_{bit} find v(Q{bit}) at={edge(k) + PERIOD - 2e-9:.4e}")
    for port in LOGIC_OUTPUTS:
        lines.append(f".meas tran out_{port} find v(logic_{port}) at={pd_on - 1e-9:.4e}")
    lines += macro.cell_measures(stop - 1e-9)
    lines += macro.saves([f"v(logic_{port})" for port in LOGIC_OUTPUTS] + ["v(VDDP)"])
    lines += wake_breakpoints([pd_off] + [edge(wake_cycle) for wake_cycle in wake_edges])

    # Supply current and VDDP for the settled window and the plot. The block ends with quit
    # because in batch mode a deck with .meas lines and a control block's run is simulated twice.
    lines += [".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVE} i(VDD) v(VDDP)",
              "rusage all", "quit", ".endc"]
    log = ngspice.run_either(macro.decks(lines, stop, w), env["dir"], "standby", minutes=150)
    names = macro.cell_names() + [f"r{i}_{b}" for i in range(len(reads)) for b in range(4)]
    values = ngspice.measures(log, names + [f"out_{port}" for port in LOGIC_OUTPUTS])

    # The logic starts from 0 V on every node (uic) and is cleared by RSTL_N, which is low from
    # the start; its outputs must sit at clean levels by power-down.
    outputs = {port: values[f"out_{port}"] for port in LOGIC_OUTPUTS}
    undecided = [port for port, level in outputs.items() if 0.1 * env["vdd"] < level < 0.9 * env["vdd"]]
    if undecided:
        raise ngspice.SimulationError(f"start-up logic output {', '.join(undecided)} undecided before power-down")
    print("standby: start-up logic before power-down: "
          + " ".join(f"{port} {int(level > env['vdd'] / 2)}" for port, level in outputs.items()))

    expected = expected_cells()
    lost_word = {pattern.cell_of(LOST, bit) for bit in range(4)}
    levels = macro.cell_levels(values)
    lost = sum((levels[r, c] > 0) != bool(want) for (r, c), want in expected.items() if (r, c) not in lost_word)
    wrong_reads = 0
    for index, address in enumerate((KEPT, 0x00, 0x17, 0x2E)):
        word = sum(expected[pattern.cell_of(address, bit)] << bit for bit in range(4))
        wrong_reads += sum((values[f"r{index}_{bit}"] > env["vdd"] / 2) != bool(word >> bit & 1) for bit in range(4))
    print(f"cells_lost = {lost}")
    print(f"read_fails = {wrong_reads}")
    times, wave = read_wave(env["dir"] / WAVE, ["i(VDD)", "v(VDDP)"])
    current = [-value for value in wave["i(VDD)"]]
    settled = settled_at(times, wave["v(VDDP)"], pd_on, pd_off)
    if settled is None or pd_off - settled < LEAST_SETTLED:
        when = "never" if settled is None else f"{(settled - pd_on) * 1e6:.2f} us after PD"
        raise ngspice.SimulationError(f"VDDP settled {when} in {(pd_off - pd_on) * 1e6:.2f} us of power-down, "
                                      f"leaving under {LEAST_SETTLED * 1e6:g} us to average")
    worst, worst_start = worst_window(times, current, settled, pd_off)
    print(f"vddp_settle_us = {(settled - pd_on) * 1e6:.3f}")
    print(f"vddp_settled_v = {value_at(times, wave['v(VDDP)'], settled):.4f}")
    print(f"i_decay_ua = {average(times, current, pd_on, settled) * 1e6:.4f}")
    print(f"standby: worst {WINDOW * 1e9:g} ns window starts {(worst_start - pd_on) * 1e6:.2f} us after PD")
    if lost == 0 and wrong_reads == 0:
        print(f"i_standby_ua = {average(times, current, settled, pd_off) * 1e6:.4f}")
        print(f"i_standby_worst_ua = {worst * 1e6:.4f}")
    print(f"cpu_s = {ngspice.accounting(log)['seconds']:.1f}")


if __name__ == "__main__":
    main()
