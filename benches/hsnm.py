#!/usr/bin/env python3
"""Column half-select hold SNM under the negative bitline, one mismatch sample a run."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from agola import codes, ngspice, snm  # noqa: E402
from nbl_fight import run_sequence  # noqa: E402


def main():
    try:
        env = ngspice.environment()
        code = codes.emulate(env["dir"]).nbl
        _, _, bitline, _ = run_sequence(env, code)

        # WL low, one bitline at its deepest level in the write, the other at VDD. The
        # array supply is left at VDD: a boost during the write would only widen the margin.
        cell = snm.cell_butterfly(env, "hsnm", wl=0.0, bl=bitline, blb=env["vdd"], vdda=env["vdd"])
    except (codes.CodesError, ngspice.SimulationError, snm.CurveError) as failure:
        print(f"hsnm: {failure}", file=sys.stderr)
        return 1
    print(f"nbl_code = {code}")
    print(f"bitline_mv = {1e3 * bitline:.1f}")
    print(f"snm_mv = {cell.snm_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
