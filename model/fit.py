"""Block runs at one corner and the margin model fitted to them."""
import os
import re
import sys
from pathlib import Path

from agola import ngspice, phases
from model import cell
from model.margins import CornerModel, ModelError, fit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from nbl_fight import run_sequence  # noqa: E402
from rsnm import run_boost  # noqa: E402

MISMATCH = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# cell grid: supplies around the rail and well below it, where Vmin lies
SUPPLIES = (0.45, 0.55, 0.65, 0.82, 0.92)
# assist levels as shares of the supply, reaching past code 3 at every supply: a fixed level
# such as -0.2 V at 0.45 V lies far outside what the generator gives and bends the curves
NBL_SHARES = (0.0, 0.13, 0.26)
BOOST_SHARES = (0.0, 0.065, 0.13, 0.195)
WRITE_BOOST_SHARES = (0.0, 0.13)

# sensitivities at two grid supplies, each margin at a middle assist level
SIGMA_SUPPLIES = (0.55, 0.82)
SIGMA_NBL_SHARE = 0.13
SIGMA_BOOST_SHARE = 0.065

# Assist runs take the control's own phases, measured at each supply. Below 0.66 V the control
# no longer closes a write inside the high half of the clock at ss_cold, so the assist levels
# are not measured there and the model does not use them. Above 0.84 V each level keeps its
# share of the supply.
ASSIST_SUPPLIES = (0.66, 0.70, 0.76, 0.80, 0.84)
# a code may sit level with the one below it (NBL code 0 and 1 both at VSS before the line
# moves), within the runs' own settling
MONOTONE_TOLERANCE = 2e-3


def at_conditions(env, vdd, temp=None):
    """The bench environment with the header's supply (and temperature) replaced; the corner's
    models stay."""
    text = Path(env["header"]).read_text()
    changed, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.M | re.I)
    if count != 1:
        raise ngspice.SimulationError(f"{env['header']} sets vdd {count} times, once expected")
    tag = f"{vdd:g}"
    if temp is not None:
        changed, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", changed, flags=re.M | re.I)
        if count != 1:
            raise ngspice.SimulationError(f"{env['header']} sets temp {count} times, once expected")
        tag += f"_{temp:g}C"
    path = Path(env["dir"]) / f"header_{tag}.spice"
    path.write_text(changed)
    return dict(env, header=str(path), vdd=vdd, temp=env["temp"] if temp is None else temp)


def at_supply(env, vdd):
    return at_conditions(env, vdd)


def assist_levels(env, supplies=ASSIST_SUPPLIES):
    """At each supply, the control's phases and, with them, the NBL level that the line holds
    for a cell's flip time past its deepest point (four written bits on one line) and the lowest
    VDDA above VDD while WL is high, for every code."""
    nbl = [[] for _ in range(4)]
    boost = [[] for _ in range(4)]
    for vdd in supplies:
        there = at_conditions(env, vdd)
        tag = f"{vdd:g}_{there['temp']:g}C"
        timing = phases.measure(there, f"phases_{tag}")
        # Code 0 keeps the NBL clamp and the boost switch on, so it gives no assist by
        # construction; its runs read -1 and -0.3 mV (tt, 0.76 V, make code-table of 2026-12-24).
        nbl[0].append(0.0)
        boost[0].append(0.0)
        for code in range(1, 4):
            _, held, _, _ = run_sequence(there, code, timing, f"nbl_{tag}_c{code}")
            nbl[code].append(min(held, 0.0))
            vdda, _ = run_boost(there, code, timing, f"boost_{tag}_c{code}")
            boost[code].append(vdda - vdd)
    return nbl, boost


def monotone(nbl, boost, supplies, tolerance=MONOTONE_TOLERANCE):
    """Each code must give at least the assist of the code below it at every supply; a level
    that goes back is a bench fault until shown otherwise, so it raises."""
    for name, table, sign in (("NBL", nbl, -1), ("boost", boost, 1)):
        for code in range(1, 4):
            for at, vdd in enumerate(supplies):
                step = sign * (table[code][at] - table[code - 1][at])
                if step < -tolerance:
                    raise ModelError(f"{name} code {code} gives {1e3 * abs(step):.1f} mV less than code "
                                     f"{code - 1} at {vdd:g} V")


def write_cases(vdd):
    return [cell.WriteCase(-n * vdd, b * vdd, one) for n in NBL_SHARES for b in WRITE_BOOST_SHARES
            for one in (False, True)]


def read_cases(vdd):
    cases = [cell.HoldCase(vdd, vdd, vdd, vdd * (1 + b)) for b in BOOST_SHARES]
    return cases + [cell.HoldCase(0.0, -n * vdd, vdd, vdd) for n in NBL_SHARES]


def rsnm_sensing(vdd, name="bitcell"):
    return cell.HoldCase(vdd, vdd, vdd, vdd * (1 + SIGMA_BOOST_SHARE), name)


def hsnm_sensing(vdd, name="bitcell"):
    return cell.HoldCase(0.0, -SIGMA_NBL_SHARE * vdd, vdd, vdd, name)


def write_sensitivity_cases(vdd, names):
    """Writes of 0 only: the cell is symmetric, so a write of 1 has the same sigma."""
    return [cell.WriteCase(-SIGMA_NBL_SHARE * vdd, 0.0, False, names[i, s]) for i in range(6) for s in (1, -1)]


def read_sensitivity_cases(vdd, names):
    cases = []
    for i in range(6):
        for s in (1, -1):
            cases += [rsnm_sensing(vdd, names[i, s]), hsnm_sensing(vdd, names[i, s])]
    return cases


def lobe_sigma(nominal, shifted, sigmas):
    """Sigma of the nominal cell's smaller lobe, from the lobes of the shifted cells, which
    come as [device][up, down]."""
    lobe = "upper" if nominal.upper <= nominal.lower else "lower"
    slopes = [(getattr(up, lobe) - getattr(down, lobe)) / (2 * cell.SHIFT) for up, down in shifted]
    return cell.combined_sigma(slopes, sigmas)


def corner_model(env):
    devices = cell.bitcell_devices(env["netlist"])
    sigmas_vt = cell.threshold_sigmas(devices, os.path.expandvars(MISMATCH))
    _, names = cell.shifted_cells(devices)
    points = {kind: [] for kind in ("wm", "rsnm", "hsnm")}
    sigmas = {kind: [] for kind in points}
    for vdd in SUPPLIES:
        tag = f"{vdd:g}"
        cases = write_cases(vdd)
        sensing = vdd in SIGMA_SUPPLIES
        if sensing:
            cases += write_sensitivity_cases(vdd, names)
        margins = cell.write_margins(env, vdd, cases, f"wm_{tag}")
        grid = 2 * len(NBL_SHARES) * len(WRITE_BOOST_SHARES)
        for index in range(0, grid, 2):
            case = cases[index]
            points["wm"].append((vdd, (case.nbl, case.boost), min(margins[index], margins[index + 1])))

        reads = read_cases(vdd)
        count = len(reads)
        if sensing:
            reads += read_sensitivity_cases(vdd, names)
        curves = cell.butterflies(env, reads, f"snm_{tag}")
        boosts = len(BOOST_SHARES)
        for case, curve in zip(reads[:boosts], curves):
            points["rsnm"].append((vdd, case.vdda - vdd, curve.snm))
        for case, curve in zip(reads[boosts:count], curves[boosts:count]):
            points["hsnm"].append((vdd, case.bl, curve.snm))

        if sensing:
            shifted = margins[grid:]
            slopes = [(shifted[2 * i] - shifted[2 * i + 1]) / (2 * cell.SHIFT) for i in range(6)]
            sigmas["wm"].append(cell.combined_sigma(slopes, sigmas_vt))

            extra = curves[count:]
            rsnm_nominal, hsnm_nominal = cell.butterflies(env, [rsnm_sensing(vdd), hsnm_sensing(vdd)], f"sense_{tag}")
            sigmas["rsnm"].append(lobe_sigma(rsnm_nominal, [(extra[4 * i], extra[4 * i + 2]) for i in range(6)],
                                             sigmas_vt))
            sigmas["hsnm"].append(lobe_sigma(hsnm_nominal, [(extra[4 * i + 1], extra[4 * i + 3]) for i in range(6)],
                                             sigmas_vt))

    coefficients, residuals = {}, {}
    for kind, found in points.items():
        coefficients[kind], residuals[kind] = fit(kind, found)
    nbl, boost = assist_levels(env)
    monotone(nbl, boost, ASSIST_SUPPLIES)
    model = CornerModel(env["corner"], env["temp"], coefficients, residuals, SIGMA_SUPPLIES, sigmas,
                        list(ASSIST_SUPPLIES), nbl, boost, extra={"points": points})
    return model.check()


__all__ = ["corner_model", "at_supply", "ModelError"]
