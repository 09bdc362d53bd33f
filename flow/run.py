#!/usr/bin/env python3
"""Start-up logic through the stock OpenROAD flow into FOLDER (default $SIGNOFF_DIR), timed and simulated."""
import os
import re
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


def synthesis(work, flow_home, table):
    """The flow's synthesis alone, reading the given code table; returns its netlist."""
    table = Path(table)
    if not table.is_file():
        fail(f"missing {table}")
    if re.search(r'[\s"\\$]', str(table)):
        fail(f"{table}: a code table path must hold no blank, quote, backslash or $")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    # The table reaches synthesis as the RTL's TABLE parameter (flow/config.mk), so a configuration
    # of the run's own takes flow/config.mk whole and sets that parameter again.
    config = work / "config.mk"
    config.write_text(f"include {FLOW / 'config.mk'}\n"
                      f'export VERILOG_TOP_PARAMS = TABLE "\\"{table}\\""\n')
    netlist = work / "results" / PLATFORM / DESIGN / "base" / "1_2_yosys.v"
    command = ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"AGOLA_ROOT={ROOT}",
               "NUM_CORES=1", str(netlist)]
    run_logged(command, work / "make.log", cwd=work, minutes=10)
    return netlist


def gate_bench(folder, netlist, table, run):
    """The RTL's testbench on a netlist of the flow, with the kit's cell models and the code table
    that the netlist was synthesised from."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    text, headers = re.subn(rf"^module {DESIGN}\s*\(", f"module {DESIGN}_routed (", read(netlist), flags=re.M)
    if headers != 1:
        fail(f"{netlist.name} defines {DESIGN} {headers} times, not once")
    bench = folder / "gates"
    bench.mkdir(exist_ok=True)
    routed = bench / f"{DESIGN}_{run}.v"
    routed.write_text(text)
    sources = [ROOT / "tb" / "agola_startup_gates.sv", routed, models / "sg13g2_udp.v", models / "sg13g2_stdcell.v"]
    try:
        figures, log = logic.simulate(bench, sources, f"gates_{run}", table=table)
    except logic.BenchError as error:
        fail(f"gate-level bench, {run}: {error}")
    for line in logic.summary(log):
        print(f"flow: gates: {run}: {line}")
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

    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    results, reports, logs = orfs_flow(folder / "orfs", flow_home)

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

    # The code table is folded into the logic at synthesis, so each gate-level run takes the
    # netlist synthesised from its own table: the routed one for the tree's generated table, whose
    # grid bins are nearly all equal, and the synthesis alone for the fixed table, whose bins all
    # differ. Placement and routing add buffers and resize cells but change no logic function.
    try:
        gates = logic.total({
            "generated_table": gate_bench(folder, results / "6_final.v", logic.TABLE, "generated_table"),
            "fixed_table": gate_bench(folder, synthesis(folder / "orfs_fixed_table", flow_home, logic.FIXED_TABLE),
                                      logic.FIXED_TABLE, "fixed_table"),
        })
    except logic.BenchError as error:
        fail(f"gate-level bench: {error}")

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
    # summed over both tables; each table's own follow, as gate_failures_fixed_table
    figures.update({f"gate_{name}": value for name, value in gates.items()})
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
