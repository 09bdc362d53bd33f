#!/usr/bin/env python3
"""Start-up logic through the stock OpenROAD flow into FOLDER (default $SIGNOFF_DIR), timed and simulated."""
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agola import logic, orfs  # noqa: E402

FLOW = ROOT / "flow"
DESIGN = "agola_startup"
PLATFORM = "ihp-sg13g2"
TOOLS = ("make", "yosys", "openroad", "klayout", "iverilog", "vvp")
FLOW_MINUTES = 40


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text(errors="replace")


def run_logged(command, log, cwd, env=None, minutes=FLOW_MINUTES):
    # The run gets a process group of its own, which is stopped whole on a time-out or when this
    # script is stopped, so no make child outlives it.
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)

        def stop(*_):
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()

        def stopped(number, _frame):
            stop()
            fail(f"stopped by signal {number} while running {command[0]}")

        previous = {number: signal.signal(number, stopped) for number in (signal.SIGTERM, signal.SIGINT)}
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            stop()
            fail(f"{command[0]} ran over {minutes} minutes, see {log}")
        finally:
            for number, handler in previous.items():
                signal.signal(number, handler)
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        fail(f"{command[0]} exit {code}, see {log}\n" + "\n".join(tail))


def orfs_flow(work, flow_home):
    """Runs the flow to the routed, checked layout; returns its results, reports and logs folders."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"AGOLA_ROOT={ROOT}",
               "NUM_CORES=1", "finish", "drc"]
    run_logged(command, work / "make.log", cwd=work)
    return [work / kind / PLATFORM / DESIGN / "base" for kind in ("results", "reports", "logs")]


def timing(folder, results):
    """OpenSTA on the final database and SPEF, both corners in one session."""
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    env = dict(os.environ,
               AGOLA_SLOW_LIB=str(library / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               AGOLA_FAST_LIB=str(library / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
               AGOLA_ODB=str(results / "6_final.odb"),
               AGOLA_SPEF=str(results / "6_final.spef"),
               AGOLA_SDC=str(FLOW / "constraint.sdc"))
    for name in ("AGOLA_SLOW_LIB", "AGOLA_FAST_LIB", "AGOLA_ODB", "AGOLA_SPEF", "AGOLA_SDC"):
        if not Path(env[name]).is_file():
            fail(f"missing {env[name]}")
    log = folder / "sta.log"
    run_logged(["openroad", "-exit", "-no_splash", "-threads", "1", str(FLOW / "sta.tcl")], log,
               cwd=folder, env=env, minutes=10)
    return orfs.sta(read(log))


def gate_bench(folder, results):
    """The RTL's testbench on the routed netlist, with the kit's cell models."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    netlist = read(results / "6_final.v")
    header = f"module {DESIGN} ("
    if netlist.count(header) != 1:
        fail(f"6_final.v does not define {DESIGN} exactly once")
    bench = folder / "gates"
    bench.mkdir(exist_ok=True)
    routed = bench / f"{DESIGN}_routed.v"
    routed.write_text(netlist.replace(header, f"module {DESIGN}_routed ("))
    sources = [ROOT / "tb" / "agola_startup_gates.sv", routed, models / "sg13g2_udp.v", models / "sg13g2_stdcell.v"]
    try:
        figures, log = logic.simulate(bench, sources, "gates")
    except logic.BenchError as error:
        fail(f"gate-level bench: {error}")
    for line in logic.summary(log):
        print(f"flow: gates: {line}")
    return figures


def main():
    start = time.monotonic()
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("give an output folder or run under signoff ($SIGNOFF_DIR)")
    folder = Path(folder).resolve()
    if folder == ROOT or ROOT in folder.parents and folder.relative_to(ROOT).parts[0] not in ("build", "spec"):
        fail(f"{folder} is in the source tree; use build/ or a folder outside it")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"${name} is not set")
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        fail(f"missing {', '.join(missing)}")

    results, reports, logs = orfs_flow(folder / "orfs", Path(os.environ["FLOW_HOME"]).resolve())

    # Violations: what the detailed router left, antenna nets after its repair, the kit's KLayout
    # deck on the final GDS (density rules aside, since those are met by the chip's fill), and
    # Liberty's slew, capacitance and fanout limits at both corners.
    route = read(logs / "5_2_route.json")
    try:
        drc = orfs.route_drc(route, read(reports / "5_route_drc.rpt"))
        antenna = orfs.antenna_nets(route)
        deck, density = orfs.klayout_drc(read(reports / "6_drc.lyrdb"), read(reports / "6_drc_count.rpt"))
        cells = orfs.metrics(read(logs / "6_report.json"), ["finish__design__instance__count__stdcell"])
    except orfs.FlowError as error:
        fail(str(error))
    sta = timing(folder, results)
    gates = gate_bench(folder, results)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {cells['finish__design__instance__count__stdcell']} cells, "
          f"{density} density markers of the KLayout deck not counted")
    print(f"flow: CPU {usage.ru_utime + usage.ru_stime:.1f} s, wall {time.monotonic() - start:.1f} s")
    limits = sum(sta[name] for name in orfs.LIMITS)
    figures = {
        "route_drc": drc,
        "antenna_nets": antenna,
        "klayout_drc": deck,
        "limit_violations": limits,
        "violations": drc + antenna + deck + limits,
        "cells": cells["finish__design__instance__count__stdcell"],
    }
    for check in orfs.CHECKS:
        for corner in orfs.CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = sta[check][corner]
        figures[f"{check}_slack_ns"] = min(sta[check].values())
    figures["gate_failures"] = gates["failures"]
    figures["gate_reset_unknowns"] = gates["reset_unknowns"]
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
