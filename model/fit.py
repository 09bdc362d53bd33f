"""Block runs at one corner and the margin model fitted to them."""
import os
import re
import sys
from pathlib import Path

from agola import ngspice
from model import cell
from model.margins import CornerModel, ModelError, fit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from nbl_fight import run_fight  # noqa: E402
from rsnm import boost_deck  # noqa: E402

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

# assist runs: the negative bitline at the flip of four loaded cells, and the boosted array
# supply. Both bend sharply between 0.7 and 0.8 V, so the operating supplies are run
# themselves. At 0.6 V the write path
# of the slow corners no longer flips its cells within 12 ns, so the runs start at 0.7 V, where
# the cells flip later than at the rail and the fight run gets a longer window.
ASSIST_SUPPLIES = (0.70, 0.76, 0.80, 0.84, 0.90)
SLOW_FIGHT_BELOW = 0.75
SLOW_FIGHT_WINDOW = 8.0


def at_supply(env, vdd):
    """The bench environment with the header's supply parameter set to vdd; the corner's
    models and temperature stay."""
    text = Path(env["header"]).read_text()
    changed, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.M | re.I)
    if count != 1:
        raise ngspice.SimulationError(f"{env['header']} sets vdd {count} times, once expected")
    path = Path(env["dir"]) / f"header_{vdd:g}.spice"
    path.write_text(changed)
    return dict(env, header=str(path), vdd=vdd)


def assist_levels(env):
    """The loaded NBL level and the boost above VDD for every code at each assist supply."""
    nbl = [[] for _ in range(4)]
    boost = [[] for _ in range(4)]
    for vdd in ASSIST_SUPPLIES:
        there = at_supply(env, vdd)
        for code in range(4):
            window = SLOW_FIGHT_WINDOW if vdd < SLOW_FIGHT_BELOW else 3.0
            level, _ = run_fight(there, code, window, f"fight_{vdd:g}_c{code}")
            nbl[code].append(min(level, 0.0))
            log = ngspice.run(boost_deck(there, code), env["dir"], f"boost_{vdd:g}_c{code}")
            boost[code].append(ngspice.measures(log, ["vdda_low"])["vdda_low"] - vdd)
    return nbl, boost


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
    model = CornerModel(env["corner"], env["temp"], coefficients, residuals, SIGMA_SUPPLIES, sigmas,
                        list(ASSIST_SUPPLIES), nbl, boost, extra={"points": points})
    return model.check()


__all__ = ["corner_model", "at_supply", "ModelError"]
