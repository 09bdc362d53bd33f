#!/usr/bin/env python3
"""Standby current: power-down in the middle of a write, CLK running, then wake, READY, and every cell checked."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agola import codes, gates, macro, ngspice, pattern
from agola.stimulus import PERIOD, LogicWaves

KEPT = 0x3C         # written before power-down, read back after wake
LOST = 0x39         # the word whose write power-down interrupts
PD_AT = 3e-9        # after the access's CLK edge: WL is up, NBL about to fire
PD_LENGTH = 4e-6
SETTLE = 2.5e-6     # VDDP decays; current averaged over the rest of power-down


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
    w.set("pd", edge(wake) - PERIOD / 2, 0)

    # the wake sequencer releases the logic within a cycle; READY follows a calibration
    # the first read's strobe is latched at the READY edge and must wait for the next one
    logic(second_ready, True)
    for k, address in zip(reads, (KEPT, 0x00, 0x17, 0x2E)):
        t = edge(k - (k == reads[0])) - PERIOD / 2
        w.set("rd", t, 1)
        for bit in range(6):
            w.set(f"a{bit}", t, address >> bit & 1)
    w.set("rd", edge(reads[-1] + 1) - PERIOD / 2, 0)
    return w, edge, pd_on, reads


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


def expected_cells():
    cells = pattern.initial_cells()
    for bit in range(4):
        cells[pattern.cell_of(KEPT, bit)] = 0xA >> bit & 1
    return cells


def main():
    env = ngspice.environment()
    found = codes.emulate(env["dir"])
    w, edge, pd_on, reads = waves(env["vdd"], found)
    start = pattern.initial_cells()
    stop = edge(reads[-1] + 1) + 2e-9
    logic = gates.write_subcircuit(env["dir"])
    lines = macro.head(env, "AGOLA standby", w, start) + logic_lines(logic)
    lines.append(f".meas tran q_standby integ i(VDD) from={pd_on + SETTLE:.4e} to={pd_on + PD_LENGTH - 0.3e-6:.4e}")
    for index, k in enumerate(reads):
        for bit in range(4):
            lines.append(f".meas tran r{index}_{bit} find v(Q{bit}) at={edge(k) + PERIOD - 2e-9:.4e}")
    for port in LOGIC_OUTPUTS:
        lines.append(f".meas tran out_{port} find v(logic_{port}) at={pd_on - 1e-9:.4e}")
    lines += macro.cell_measures(stop - 1e-9)
    lines += macro.saves([f"v(logic_{port})" for port in LOGIC_OUTPUTS])
    log = ngspice.run_either(macro.decks(lines, stop, w), env["dir"], "standby", minutes=150)
    names = ["q_standby"] + macro.cell_names() + [f"r{i}_{b}" for i in range(len(reads)) for b in range(4)]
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
    if lost == 0 and wrong_reads == 0:
        current = -values["q_standby"] / (PD_LENGTH - 0.3e-6 - SETTLE)
        print(f"i_standby_ua = {current * 1e6:.4f}")
    print(f"cpu_s = {ngspice.accounting(log)['seconds']:.1f}")


if __name__ == "__main__":
    main()
