"""Bit-cell margins on a grid of supply and assist levels, many cells to one DC sweep."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agola import ngspice, snm

OVERDRIVE = 0.4   # V above VDD, so that a cell needing more than VDD still flips and reads negative
WL_STEP = 1e-3
SNM_POINTS = 381
SHIFT = 0.01      # V, threshold shift of one device for the sensitivities

# bit-cell pins, as in the schematic
PINS = ("BL", "BLB", "WL", "VDDA", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    pins: tuple       # drain, gate, source, bulk
    model: str
    values: tuple

    @property
    def area_um2(self):
        size = {}
        for value in self.values:
            key, _, number = value.partition("=")
            if key.lower() in ("w", "l"):
                size[key.lower()] = float(number.lower().replace("u", "e-6"))
        if set(size) != {"w", "l"}:
            raise ngspice.SimulationError(f"bitcell device {self.name} has no w and l")
        return size["w"] * size["l"] * 1e12


def bitcell_devices(netlist):
    """The six MOS of the bitcell subcircuit, in netlist order."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+bitcell\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ngspice.SimulationError(f"{netlist} has no bitcell")
    if tuple(match.group(1).split()) != PINS:
        raise ngspice.SimulationError(f"bitcell pins {match.group(1).split()}, {' '.join(PINS)} expected")
    devices = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("X") or len(words) < 6 or not words[5].startswith("sg13_lv_"):
            raise ngspice.SimulationError(f"bitcell line not an lv MOS: {line.strip()}")
        devices.append(Device(words[0], tuple(words[1:5]), words[5], tuple(words[6:])))
    if len(devices) != 6:
        raise ngspice.SimulationError(f"bitcell has {len(devices)} MOS, six expected")
    return devices


def shifted_cells(devices):
    """One subcircuit for each device and sign, with that device's threshold raised or lowered
    by SHIFT through a source in series with its gate. Returns the lines and the names."""
    lines, names = [], {}
    for index, device in enumerate(devices):
        for sign in (1, -1):
            name = f"bitcell_{device.name.lower()}_{'up' if sign > 0 else 'down'}"
            names[index, sign] = name
            drain, gate, source, bulk = device.pins
            # A higher threshold is less gate drive: a lower gate for NMOS, a higher one for PMOS.
            offset = -sign * SHIFT if "nmos" in device.model else sign * SHIFT
            lines.append(f".subckt {name} {' '.join(PINS)}")
            for other in devices:
                if other is device:
                    lines.append(f"{other.name} {drain} shifted {source} {bulk} {other.model} {' '.join(other.values)}")
                    lines.append(f"Vshift shifted {gate} {offset:.4f}")
                else:
                    lines.append(f"{other.name} {' '.join(other.pins)} {other.model} {' '.join(other.values)}")
            lines.append(".ends")
    return lines, names


def header(env, title, extra=()):
    return [f"* {title}", f".include {env['header']}", f".include {env['netlist']}", *extra]


def _read_columns(path, count):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise ngspice.SimulationError(f"{path}: {failure}") from None
    if table.shape[1] != count + 1 or table.shape[0] < 10:
        raise ngspice.SimulationError(f"{path}: {table.shape} table, {count + 1} columns expected")
    return table[:, 0], table[:, 1:]


@dataclass(frozen=True)
class WriteCase:
    nbl: float        # V, the low bitline
    boost: float      # V, array supply above VDD
    one: bool         # write 1 (pull QB) or 0 (pull Q)
    cell: str = "bitcell"


def write_margins(env, vdd, cases, name):
    """VDD minus the wordline level at which each case's cell flips, in volts, from a WL sweep
    to VDD + OVERDRIVE. A cell that does not start in its state or never flips raises.

    Each cell gets a deck of its own. With many cells on one sweep, the first flip can end
    the sweep's continuation, and the fresh operating point that ngspice then solves sets the
    other cells at random, which showed as equal margins for unequal cases.
    """
    subcircuits, _ = shifted_cells(bitcell_devices(env["netlist"]))
    found = []
    for index, case in enumerate(cases):
        high, low = f"{vdd:.6f}", f"{case.nbl:.6f}"
        bl, blb = (high, low) if case.one else (low, high)
        supply = vdd + case.boost
        q = 0.0 if case.one else supply
        extra = subcircuits if case.cell != "bitcell" else []
        lines = header(env, f"write margin at {vdd} V, case {index}", extra)
        lines += [f"Vdda VDDA 0 {supply:.6f}", f"Vbl BL 0 {bl}", f"Vblb BLB 0 {blb}", "Vwl WL 0 0",
                  f"Xw BL BLB WL VDDA 0 {case.cell}",
                  f".nodeset v(xw.q)={q:.4f} v(xw.qb)={supply - q:.4f}",
                  ".control", "set wr_singlescale", f"dc Vwl 0 {vdd + OVERDRIVE:.4f} {WL_STEP}",
                  f"wrdata {name}_{index}.dat v(xw.q) v(xw.qb)", ".endc", ".end"]
        data = Path(env["dir"]) / f"{name}_{index}.dat"
        data.unlink(missing_ok=True)
        ngspice.run("\n".join(lines) + "\n", env["dir"], f"{name}_{index}")
        wordline, values = _read_columns(data, 2)
        found.append(flip_margin(wordline, values[:, 0], values[:, 1], vdd, case.one))
    return found


def flip_margin(wordline, q, qb, vdd, one):
    """VDD minus the first wordline level where Q and QB cross, interpolated between points."""
    if (q[0] < qb[0]) != one:
        raise ngspice.SimulationError(f"a write-{int(one)} cell did not start in its state")
    difference = (qb - q) if one else (q - qb)
    crossed = np.nonzero(difference <= 0)[0]
    if not len(crossed):
        raise ngspice.SimulationError(f"a write-{int(one)} cell never flipped by {wordline[-1]:.3f} V on WL")
    after = crossed[0]
    if after == 0:
        raise ngspice.SimulationError(f"a write-{int(one)} cell flipped with WL low")
    before = after - 1
    fraction = difference[before] / (difference[before] - difference[after])
    return vdd - (wordline[before] + fraction * (wordline[after] - wordline[before]))


@dataclass(frozen=True)
class HoldCase:
    wl: float
    bl: float
    blb: float
    vdda: float
    cell: str = "bitcell"


def butterflies(env, cases, name):
    """Butterfly of each case's cell, all forced from one sweep source through their own
    resistors (swapped between the two sweeps, as in agola.snm)."""
    extra, _ = shifted_cells(bitcell_devices(env["netlist"]))
    top = max(case.vdda for case in cases)
    lines = header(env, "butterflies", extra)
    lines.append("Vsweep SWEEP 0 0")
    first, second, swap = [], [], []
    for index, case in enumerate(cases):
        lines += [f"Vdda{index} VDDA{index} 0 {case.vdda:.6f}", f"Vwl{index} WL{index} 0 {case.wl:.6f}",
                  f"Vbl{index} BL{index} 0 {case.bl:.6f}", f"Vblb{index} BLB{index} 0 {case.blb:.6f}",
                  f"Xh{index} BL{index} BLB{index} WL{index} VDDA{index} 0 {case.cell}",
                  f"Rq{index} SWEEP xh{index}.q 1m", f"Rqb{index} SWEEP xh{index}.qb 1T"]
        first.append(f"v(xh{index}.qb)")
        second.append(f"v(xh{index}.q)")
        swap += [f"alter rq{index} = 1T", f"alter rqb{index} = 1m"]
    step = top / (SNM_POINTS - 1)
    lines += [".control", "set wr_singlescale", f"dc Vsweep 0 {top:.6f} {step:.9f}",
              f"wrdata {name}_first.dat {' '.join(first)}", *swap, f"dc Vsweep 0 {top:.6f} {step:.9f}",
              f"wrdata {name}_second.dat {' '.join(second)}", ".endc", ".end"]
    folder = Path(env["dir"])
    for stale in (f"{name}_first.dat", f"{name}_second.dat"):
        (folder / stale).unlink(missing_ok=True)
    ngspice.run("\n".join(lines) + "\n", folder, name)
    sweep, qb_read = _read_columns(folder / f"{name}_first.dat", len(cases))
    again, q_read = _read_columns(folder / f"{name}_second.dat", len(cases))
    if len(sweep) != len(again):
        raise ngspice.SimulationError(f"{name}: the two sweeps differ in length")
    found = []
    for index, case in enumerate(cases):
        # each cell's curves end at its own array supply
        keep = sweep <= case.vdda + 1e-9
        curve = snm.butterfly(sweep[keep], q_read[keep, index], sweep[keep], qb_read[keep, index])
        found.append(curve)
    return found


def threshold_sigmas(devices, mismatch_file):
    """Threshold sigma of each device in volts, Pelgrom's A / sqrt(W L), with A taken from the
    kit's mismatch parameters (delvto_mm, in V um)."""
    text = Path(mismatch_file).read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not match:
            raise ngspice.SimulationError(f"{mismatch_file} has no delvto_mm for lv {kind}")
        found[kind] = float(match.group(1))
    return [found["nmos" if "nmos" in d.model else "pmos"] / math.sqrt(d.area_um2) for d in devices]


def combined_sigma(slopes, sigmas):
    """sqrt(sum (dM/dVt_i sigma_i)^2): independent threshold shifts, margins linear in each."""
    if len(slopes) != len(sigmas) or not slopes:
        raise ValueError("one slope for each device sigma")
    return math.sqrt(sum((slope * sigma) ** 2 for slope, sigma in zip(slopes, sigmas)))
