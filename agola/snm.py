"""Static noise margin from butterfly curves (Seevinck's largest square)."""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agola import ngspice

MIN_POINTS = 11
GRID = 4001
RISE_TOLERANCE = 0.02  # of the swing; solver noise on a flat part, never a real rise
MAX_ITERATIONS = 100000
REACH = 0.02          # of the span: how far past a curve's end a stable point may lie


class CurveError(ValueError):
    pass


@dataclass
class Butterfly:
    snm: float        # V, the smaller lobe; zero or negative for a monostable cell
    upper: float      # V, lobe of the state Q high, QB low
    lower: float      # V, lobe of the state Q low, QB high
    crossings: int

    @property
    def snm_mv(self):
        return 1e3 * self.snm


def _curve(inputs, outputs, name):
    try:
        x = np.asarray(inputs, dtype=float)
        y = np.asarray(outputs, dtype=float)
    except (TypeError, ValueError):
        raise CurveError(f"{name}: not numbers") from None
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise CurveError(f"{name}: input and output must be flat arrays of one length")
    if len(x) < MIN_POINTS:
        raise CurveError(f"{name}: {len(x)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CurveError(f"{name}: holds nan or inf")
    step = np.diff(x)
    if np.all(step < 0):
        x, y, step = x[::-1], y[::-1], -step[::-1]
    if not np.all(step > 0):
        raise CurveError(f"{name}: the swept input is not monotonic")
    swing = x[-1] - x[0]
    if y[0] - y[-1] < 0.25 * swing:
        raise CurveError(f"{name}: does not invert (output {y[0]:.3f} V to {y[-1]:.3f} V over the sweep)")
    rise = np.sum(np.clip(np.diff(y), 0, None))
    if rise > RISE_TOLERANCE * swing:
        raise CurveError(f"{name}: output rises by {rise:.3f} V in all, not an inverter curve")
    return x, y


def butterfly(q_input, q_output, qb_input, qb_output):
    """Largest-square SNM of one cell.

    The first curve is the Q half-cell (QB swept, Q read), the second the QB half-cell
    (Q swept, QB read). Both are drawn in the (QB, Q) plane and turned by 45 degrees, so
    the square's diagonal lies along v and its side is the gap in v over sqrt 2.
    """
    x1, y1 = _curve(q_input, q_output, "Q half-cell")
    x2, y2 = _curve(qb_input, qb_output, "QB half-cell")

    # (QB, Q) plane: curve A is (x1, y1), curve B is (y2, x2)
    root = math.sqrt(2.0)
    ua, va = (x1 - y1) / root, (x1 + y1) / root
    ub, vb = (y2 - x2) / root, (y2 + x2) / root
    ub, vb = ub[::-1], vb[::-1]
    if not (np.all(np.diff(ua) > 0) and np.all(np.diff(ub) > 0)):
        raise CurveError("a curve folds back on itself in the turned frame")
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    span = max(ua[-1], ub[-1]) - min(ua[0], ub[0])
    if high - low < 0.5 * span:
        raise CurveError("the curves overlap over less than half their range, no butterfly")
    u = np.linspace(low, high, GRID)
    gap = np.interp(u, ua, va) - np.interp(u, ub, vb)

    # Stable points: g(x) = f2(f1(x)) maps QB to QB and never decreases, so iterating it
    # from either end of the sweep settles on the least and the greatest fixed point.
    # Curves are held flat beyond their ends, where a stable point often sits.
    def settle(x):
        for _ in range(MAX_ITERATIONS):
            step = np.interp(np.interp(x, x1, y1), x2, y2)
            if abs(step - x) <= 1e-12:
                return step
            x = step
        raise CurveError("the stable points do not settle")

    def turned(x):
        return (x - np.interp(x, x1, y1)) / root

    lowest, highest = settle(min(x1[0], y2.min())), settle(max(x1[-1], y2.max()))
    reach = REACH * span
    for point in (lowest, highest):
        level = np.interp(point, x1, y1)
        if not (x1[0] - reach <= point <= x1[-1] + reach and x2[0] - reach <= level <= x2[-1] + reach):
            raise CurveError("the curves never cross, no butterfly")
    u_low, u_high = np.clip([turned(lowest), turned(highest)], low, high)
    bistable = highest - lowest > 1e-6 * span
    if bistable:
        inside = (u >= u_low) & (u <= u_high)
        part = gap[inside]
        if len(part) < 3:
            raise CurveError("the two stable points lie closer than the grid")
        upper, lower = part.max(), (-part).max()
        signs = np.sign(part[1:-1])
        signs = signs[signs != 0]
        crossings = 2 + int(np.sum(signs[1:] != signs[:-1]))
    else:
        # one stable point: the lobe that should lie beyond the open one reads negative
        crossings = 1
        if u_low < 0.5 * (low + high):
            part = gap[u >= u_low]
            peak = int(np.argmax(part))
            upper, lower = part[peak], (-part[peak:]).max()
        else:
            part = gap[u <= u_low]
            peak = int(np.argmin(part))
            lower, upper = -part[peak], part[:peak + 1].max()
    upper, lower = upper / root, lower / root
    return Butterfly(snm=min(upper, lower), upper=upper, lower=lower, crossings=crossings)


def read_table(path):
    """Two columns (swept input, output) as written by ngspice's wrdata with one scale."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise CurveError(f"{path}: {failure}") from None
    if table.shape[1] != 2:
        raise CurveError(f"{path}: {table.shape[1]} columns, two expected")
    return table[:, 0], table[:, 1]


def cell_butterfly(env, name, wl, bl, blb, vdda, step=2e-3):
    """Butterfly of one bitcell (the `bitcell` subcircuit of env['netlist']) held at the
    given wordline, bitline and array supply levels, in volts.

    Each half-cell is swept by forcing one storage node through a 1 mOhm resistor while
    the other node is read; the forcing resistors swap between the two sweeps, so both
    curves come from the same instance and the same mismatch draw.
    """
    folder = Path(env["dir"])
    step = vdda / max(10, round(vdda / step))
    deck = f"""* butterfly {name}
.include {env['header']}
.include {env['netlist']}
Vdda VDDA 0 {vdda:.6f}
Vwl WL 0 {wl:.6f}
Vbl BL 0 {bl:.6f}
Vblb BLB 0 {blb:.6f}
Xcell BL BLB WL VDDA 0 bitcell
Vsweep SWEEP 0 0
Rforce_q SWEEP xcell.q 1m
Rforce_qb SWEEP xcell.qb 1T
.control
set wr_singlescale
dc Vsweep 0 {vdda:.6f} {step:.9f}
wrdata {name}_qb_half.dat v(xcell.qb)
alter rforce_q = 1T
alter rforce_qb = 1m
dc Vsweep 0 {vdda:.6f} {step:.9f}
wrdata {name}_q_half.dat v(xcell.q)
.endc
.end
"""
    for stale in (f"{name}_q_half.dat", f"{name}_qb_half.dat"):
        (folder / stale).unlink(missing_ok=True)
    ngspice.run(deck, folder, name)
    q_input, q_output = read_table(folder / f"{name}_q_half.dat")
    qb_input, qb_output = read_table(folder / f"{name}_qb_half.dat")
    return butterfly(q_input, q_output, qb_input, qb_output)
