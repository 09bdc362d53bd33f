#!/usr/bin/env python3
"""Start-up logic: self-checking Icarus testbench and reset test, against each code table."""
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agola import logic  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    try:
        figures, logs = logic.simulate_tables(folder, [logic.RTL], "logic", flags=["-Wall"])
    except logic.BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

    for run, log in logs.items():
        for line in logic.summary(log):
            print(f"logic: {run}: {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
