#!/usr/bin/env python3
"""Control phases of a write and a read after the rising CLK, as the block benches take them."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agola import ngspice, phases  # noqa: E402


def main():
    try:
        found = phases.measure(ngspice.environment())
    except ngspice.SimulationError as failure:
        print(f"phases: {failure}", file=sys.stderr)
        return 1
    for name in phases.NAMES:
        print(f"{name}_ns = {getattr(found, name):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
