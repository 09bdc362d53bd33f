#!/usr/bin/env python3
"""Checkerboard pattern on the whole macro at the bench's corner, after the code emulation."""
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agola import codes, macro, ngspice, pattern, phases, snapshot
from agola.stimulus import PERIOD, Waves

RELEASE_CYCLES = 2          # RST_N low for the first two cycles
SEGMENTS = 4                # the writes, the reads, the inverse writes, the inverse reads
SEGMENT_MINUTES = 120        # a hang guard only: the bench itself has 180 minutes
SNAPSHOT_AFTER = PERIOD / 4  # into the high half of the idle READY cycle, once it has settled
# The first setting's 1 ns breakpoints run through each access until this long after WE1 falls
# at the bench's corner, supply and temperature (control phase table). A fixed 24 ns window left
# the end of a write at ss_cold, 0.76 V uncovered (a stop 28.8 ns after the edge, WE1 falling at
# 25.0 ns), and cost steps at ff_hot, whose writes end at 13 ns.
WRITE_TAIL = 6e-9


def access_end(env):
    return phases.of_bench(env).write_we1_fall * 1e-9 + WRITE_TAIL


def timeline():
    """Edge numbers: RST_N release, READY, first access. The start-up logic is not simulated
    here (its window is the ready bench's), so its outputs follow the reset at once."""
    release = RELEASE_CYCLES - 0.5
    ready_edge = RELEASE_CYCLES + 1
    return release, ready_edge, ready_edge + 1


def waves(vdd, found, sequence):
    """From reset: RST_N low, then READY, then the accesses, the first of them latched at the
    READY edge."""
    release, ready_edge, first_access = timeline()
    first_edge = PERIOD / 2
    edge = lambda k: first_edge + k * PERIOD
    w = Waves(vdd)
    w.clock("clk", first_edge, first_access + len(sequence) + 1)
    w.set("rst_n", first_edge + release * PERIOD, 1)

    # start-up logic outputs, as the code emulation gives them, on the edge where the RTL sets them
    w.set("nbl_c0", edge(ready_edge) + 0.5e-9, found.nbl & 1)
    w.set("nbl_c1", edge(ready_edge) + 0.5e-9, found.nbl >> 1 & 1)
    w.set("bst_c0", edge(ready_edge) + 0.5e-9, found.bst & 1)
    w.set("bst_c1", edge(ready_edge) + 0.5e-9, found.bst >> 1 & 1)
    w.set("readyi", edge(ready_edge) + 0.5e-9, 1)

    # RO_EN stays low: the rings ran in the code emulation at this corner, and a microsecond
    # of their oscillation here would cost minutes and carry nothing that the pattern checks.

    # Inputs change at the falling edge before the access. The first access's strobe is already
    # latched at the READY edge, so the macro must hold it over to the next edge.
    starts = [edge(first_access + index - (index == 0)) - PERIOD / 2 for index in range(len(sequence))]
    set_accesses(w, sequence, starts, edge(first_access + len(sequence)) - PERIOD / 2)
    return w, edge, first_access


def set_accesses(w, sequence, starts, end):
    """Strobes, address and write data of each access from its start time; strobes low at end."""
    for t, access in zip(starts, sequence):
        w.set("rd", t, 0 if access.write else 1)
        w.set("wr", t, 1 if access.write else 0)
        for bit in range(6):
            w.set(f"a{bit}", t, access.address >> bit & 1)
        if access.write:
            for bit in range(4):
                w.set(f"d{bit}", t, access.data >> bit & 1)
    w.set("rd", end, 0)
    w.set("wr", end, 0)


def ready_waves(vdd, found, sequence):
    """From the snapshot: CLK high, READY up and the codes set at time 0, as the reset run left
    them SNAPSHOT_AFTER into its READY cycle; inputs change at each falling edge."""
    edge = lambda k: PERIOD / 2 - SNAPSHOT_AFTER + PERIOD / 2 + k * PERIOD
    w = Waves(vdd)
    w.points["clk"] = [(0.0, 1)]
    w.set("clk", PERIOD / 2 - SNAPSHOT_AFTER, 0)
    w.clock("clk", edge(0), len(sequence) + 1)
    levels = {"rst_n": 1, "readyi": 1, "nbl_c0": found.nbl & 1, "nbl_c1": found.nbl >> 1 & 1,
              "bst_c0": found.bst & 1, "bst_c1": found.bst >> 1 & 1}
    for name, level in levels.items():
        w.points[name] = [(0.0, level)]
    starts = [edge(index) - PERIOD / 2 for index in range(len(sequence))]
    set_accesses(w, sequence, starts, edge(len(sequence)) - PERIOD / 2)
    return w, edge, 0


def reset_deck(env, found):
    """Reset, READY and one idle cycle; ngspice writes the state at its end for the segments."""
    w, edge, _ = waves(env["vdd"], found, [])
    stop = edge(timeline()[1]) + SNAPSHOT_AFTER
    # ngspice takes no .meas in a batch run that writes a raw file
    lines = macro.head(env, "AGOLA from reset to READY", w, pattern.initial_cells())
    return macro.decks(lines, stop, w, access_end(env))


def deck(env, found, first, stop, state=None):
    """One segment of the pattern: accesses first to stop - 1, from the cell states the
    accesses before it leave, after its lead-in read where it has one. The first segment runs
    from reset; the others start from state, the reset run's snapshot at READY."""
    vdd = env["vdd"]
    lead = pattern.lead_in(first)
    sequence = pattern.accesses()[lead:stop]
    w, edge, first_access = (waves if state is None else ready_waves)(vdd, found, sequence)
    end = edge(first_access + len(sequence)) + 2e-9
    half = vdd / 2
    lines = macro.head(env, f"AGOLA checkerboard pattern, accesses {first} to {stop - 1}", w,
                       pattern.cells_before(lead), state)
    meas = []
    for offset, access in enumerate(sequence):
        index, t = lead + offset, edge(first_access + offset)
        if access.write or index < first:
            continue
        for bit in range(4):
            meas.append(f".meas tran r{index}_{bit} find v(Q{bit}) at={t + PERIOD - 2e-9:.4e}")
        if index in pattern.timed_reads(first, stop):
            for bit in range(4):
                meas.append(f".meas tran t{index}_{bit} trig v(xdut.wl{access.row}) val={half:g} rise=1 td={t:.4e}"
                            f" targ v(xdut.qi{bit}) val={half:g} cross=1 td={t:.4e}")
    meas += macro.cell_measures(end - 1e-9)
    meas += macro.saves([f"v(xdut.qi{b})" for b in range(4)] + [f"v(xdut.wl{r})" for r in range(16)])
    # the supply charge of the judged accesses only: the lead-in read is the segment before's
    meas.append(f".meas tran q_supply integ i(VDD) from={edge(first_access + first - lead):.4e}"
                f" to={edge(first_access + len(sequence)):.4e}")
    return macro.decks(lines + meas, end, w, access_end(env))


def run_reset(env, found, cancel=None):
    """The reset run; returns (its snapshot, its log, the setting used) or its error."""
    folder = env["dir"] / "reset"
    folder.mkdir(exist_ok=True)
    decks = macro.settings_for(env["vdd"], reset_deck(env, found))
    raw = folder / "reset.raw"
    try:
        setting, log = ngspice.run_first(decks, folder, "reset", minutes=SEGMENT_MINUTES, macro=True,
                                         cancel=cancel, raw=raw.name)
        state = snapshot.last_point(raw)
    except (ngspice.SimulationError, ValueError) as error:
        if cancel is not None:
            cancel.set()
        return error
    raw.unlink()
    return state, log, setting


def run_segment(env, found, first, stop, cancel=None, reset=None):
    """Run one segment, tighter settings only after a stop; returns its log and the setting used,
    or the error of its last setting. With a cancel event, a segment that cannot finish sets it,
    and the other segments are given up, since the run cannot finish either. A segment after the
    first waits for the reset run (a future) and starts from its snapshot."""
    folder = env["dir"] / f"segment{first:02d}"
    folder.mkdir(exist_ok=True)
    state = None
    if first > 0:
        done = reset.result()
        if isinstance(done, Exception):
            return ngspice.Cancelled(f"the reset run did not finish: {done}"), 0
        state = done[0]
    decks = macro.settings_for(env["vdd"], deck(env, found, first, stop, state))
    try:
        setting, log = ngspice.run_first(decks, folder, "pattern", minutes=SEGMENT_MINUTES, macro=True,
                                         cancel=cancel)
    except ngspice.SimulationError as error:
        if cancel is not None:
            cancel.set()
        return error, len(decks) - 1
    return log, setting


def main():
    env = ngspice.environment()
    found = codes.emulate(env["dir"])
    print(f"nbl_code = {found.nbl}")
    print(f"bst_code = {found.bst}")

    # The segments start from their expected cell states and run side by side, so a stop
    # costs one segment's rerun, not the whole pattern's.
    # Below the rail a stop ends the run (macro.settings_for), so the other segments are given up.
    parts = pattern.segments(SEGMENTS)
    cancel = threading.Event() if len(macro.settings_for(env["vdd"], [0, 1])) == 1 else None
    with ThreadPoolExecutor(len(parts) + 1) as pool:
        reset = pool.submit(run_reset, env, found, cancel)
        logs = list(pool.map(lambda part: run_segment(env, found, *part, cancel, reset), parts))

    failed = [(f"segment of accesses {first} to {stop - 1}", log)
              for (first, stop), (log, _) in zip(parts, logs) if isinstance(log, Exception)]
    if isinstance(reset.result(), Exception):
        failed.insert(0, ("reset run", reset.result()))
    if failed:
        for name, error in failed:
            print(f"{name} did not finish: {error}")
        given_up = sum(isinstance(error, ngspice.Cancelled) for _, error in failed)
        print(f"segments_stopped = {len(failed) - given_up}")
        print(f"segments_given_up = {given_up}")
        sys.exit(1)

    sequence = pattern.accesses()
    fails, charge, timing, cpu, retried = 0, 0.0, {}, 0.0, 0
    for (first, stop), (log, setting) in zip(parts, logs):
        names = [f"r{i}_{b}" for i in range(first, stop) if not sequence[i].write for b in range(4)]
        values = ngspice.measures(log, names + macro.cell_names() + ["q_supply"])
        reads = {i: [values[f"r{i}_{b}"] for b in range(4)] for i in range(first, stop) if not sequence[i].write}
        fails += pattern.segment_fails(first, stop, reads, macro.cell_levels(values), env["vdd"])
        charge += values["q_supply"]
        cpu += ngspice.accounting(log)["seconds"]
        retried += setting > 0
    _, reset_log, reset_setting = reset.result()
    cpu += ngspice.accounting(reset_log)["seconds"]
    retried += reset_setting > 0

    print(f"fails = {fails}")
    print(f"energy_pj = {-charge * env['vdd'] / len(sequence) * 1e12:.4f}")
    # access times only once every read is right: a wrong read never crosses, so its measure fails
    if fails == 0:
        for (first, stop), (log, _) in zip(parts, logs):
            timing |= ngspice.measures(log, [f"t{i}_{b}" for i in pattern.timed_reads(first, stop) for b in range(4)])
        print(f"t_access_ns = {pattern.worst_access(timing) * 1e9:.4f}")
    print(f"cpu_min = {cpu / 60:.1f}")
    print(f"segments_rerun = {retried}")


if __name__ == "__main__":
    main()
