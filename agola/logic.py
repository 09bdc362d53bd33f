"""The start-up logic's Icarus testbench, run on the RTL or on a netlist, and its printout."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "agola_startup.sv"
TESTBENCH = ROOT / "tb" / "agola_startup_tb.sv"
TABLE = ROOT / "rtl" / "code_table.txt"
# The generated table's grid bins are nearly all equal, so a wrong skew or speed bin would still
# find the right code there; the fixed table's bins all differ. Each bench runs against both.
FIXED_TABLE = ROOT / "tests" / "cases" / "code_table_fixed.txt"
TABLES = {"generated_table": TABLE, "fixed_table": FIXED_TABLE}
FIGURES = ("failures", "reset_unknowns")


class BenchError(RuntimeError):
    pass


def read_log(log):
    """failures and reset_unknowns from the testbench's printout; raises BenchError."""
    # Icarus only warns when $readmemh can't read the table, so its warnings are fatal here.
    if re.search(r"readmem|ERROR|not found", log, re.I):
        raise BenchError("vvp did not run cleanly")
    if not re.search(r"^logic: done$", log, re.M):
        raise BenchError("testbench did not finish")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"testbench printed {name} {len(found)} times")
        figures[name] = int(found[0])
    return figures


def summary(log):
    """The first FAIL lines and the case count, for the bench's own printout."""
    lines = re.findall(r"^FAIL .*$", log, re.M)[:20]
    cases = re.search(r"^logic: (\d+) cases$", log, re.M)
    lines.append(f"{cases.group(1) if cases else '?'} cases")
    return lines


def simulate(folder, sources, name, flags=(), table=TABLE):
    """Compiles the testbench with the given design sources and code table in folder and runs it.

    The table reaches both the testbench and the RTL through the AGOLA_CODE_TABLE define.
    Returns the figures and the log; raises BenchError when anything fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = Path(table)
    sources = [TESTBENCH, *map(Path, sources)]
    for path in sources + [table]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    image = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(image), f'-DAGOLA_CODE_TABLE="{table}"',
                            *map(str, sources)], capture_output=True, text=True)
    (folder / f"{name}_iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog exit {build.returncode}, see {folder / f'{name}_iverilog.log'}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"vvp exit {run.returncode}, see {folder / f'{name}.log'}")
    try:
        return read_log(log), log
    except BenchError as error:
        raise BenchError(f"{error}, see {folder / f'{name}.log'}") from None


def total(runs):
    """Figures of several runs, {run: figures}, summed under FIGURES' names.

    Each run's own figures follow as NAME_RUN (failures_fixed_table). Raises BenchError when there
    is no run or a run lacks a figure.
    """
    if not runs:
        raise BenchError("no run to add up")
    for run, figures in runs.items():
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise BenchError(f"run {run} gave no {', '.join(missing)}")
    summed = {name: sum(figures[name] for figures in runs.values()) for name in FIGURES}
    for run, figures in runs.items():
        summed.update({f"{name}_{run}": figures[name] for name in FIGURES})
    return summed


def simulate_tables(folder, sources, name, flags=(), tables=None):
    """simulate() once for each code table, {run: path}, default TABLES.

    Returns total() of the runs and {run: log}; the first run that fails raises BenchError.
    """
    tables = TABLES if tables is None else tables
    runs, logs = {}, {}
    for run, table in tables.items():
        try:
            runs[run], logs[run] = simulate(folder, sources, f"{name}_{run}", flags, table)
        except BenchError as error:
            raise BenchError(f"{run}: {error}") from None
    return total(runs), logs
