"""The start-up logic's Icarus testbench, run on the RTL or on a netlist, and its printout."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "agola_startup.sv"
TESTBENCH = ROOT / "tb" / "agola_startup_tb.sv"
TABLE = ROOT / "rtl" / "code_table.txt"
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


def simulate(folder, sources, name, flags=()):
    """Compiles the testbench with the given design sources in folder and runs it.

    Returns the figures and the log; raises BenchError when anything fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [TESTBENCH, *map(Path, sources)]
    for path in sources + [TABLE]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    image = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(image), f'-DAGOLA_CODE_TABLE="{TABLE}"',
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
