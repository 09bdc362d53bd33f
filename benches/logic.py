#!/usr/bin/env python3
"""Start-up logic: self-checking Icarus testbench and reset test."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "agola_startup.sv", ROOT / "tb" / "agola_startup_tb.sv"]
TABLE = ROOT / "rtl" / "code_table.txt"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in SOURCES + [TABLE]:
        if not path.is_file():
            fail(f"missing {path}")

    image = folder / "agola_startup_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), f'-DAGOLA_CODE_TABLE="{TABLE}"',
                            *map(str, SOURCES)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        fail(f"iverilog exit {build.returncode}, see {folder / 'iverilog.log'}")

    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / "logic.log").write_text(log)

    # Icarus only warns when $readmemh can't read the table, so treat its warnings as fatal.
    if run.returncode != 0 or re.search(r"readmem|ERROR|not found", log, re.I):
        fail(f"vvp did not run cleanly, see {folder / 'logic.log'}")
    if not re.search(r"^logic: done$", log, re.M):
        fail(f"testbench did not finish, see {folder / 'logic.log'}")
    figures = {}
    for name in ("failures", "reset_unknowns"):
        found = re.findall(rf"^{name} = (\d+)$", log, re.M)
        if len(found) != 1:
            fail(f"testbench printed {name} {len(found)} times")
        figures[name] = int(found[0])

    for line in re.findall(r"^FAIL .*$", log, re.M)[:20]:
        print(f"logic: {line}")
    cases = re.search(r"^logic: (\d+) cases$", log, re.M)
    print(f"logic: {cases.group(1) if cases else '?'} cases")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
