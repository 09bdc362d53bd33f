#!/usr/bin/env python3
"""Margin model at one corner: cell and assist runs, the fit, Vmin for each code, and the
write margin at 0.76 V with the calibrated codes against the transistors.

The assist levels at 0.76 V are block runs of their own, so the comparison judges the fitted
cell equations, which never saw a run at 0.76 V."""
import sys
from pathlib import Path

# The project's root takes the place of this folder on the path, so that `model` is the
# package and not this script; model.fit puts the benches back for the block runs.
sys.path[0] = str(Path(__file__).resolve().parents[1])
from agola import codes, ngspice, snm  # noqa: E402
from model import cell  # noqa: E402
from model.fit import at_supply, corner_model  # noqa: E402
from model.margins import KINDS, V0, ModelError, from_json, vmin_gain  # noqa: E402


def transistor_write_margin(env, model, nbl_code, bst_code):
    """Write margin at V0 with the codes' own assist levels, as the block runs at V0 gave them."""
    at = model.assist_supplies.index(V0)
    level, boost = model.nbl_levels[nbl_code][at], model.boost_levels[bst_code][at]
    cases = [cell.WriteCase(level, boost, one) for one in (False, True)]
    return min(cell.write_margins(at_supply(env, V0), V0, cases, "wm_check"))


DATA = Path(__file__).resolve().parents[1] / "model" / "data"
DRIFT_SUPPLIES = (0.76, 0.84)


def committed(corner, temp):
    """The figures that the code table was generated from, at this corner, drawn straight
    between the committed 0 C and 85 C model files."""
    cold, hot = (from_json((DATA / f"{corner}_{t:g}C.json").read_text()) for t in (0, 85))
    share = min(max(temp / 85.0, 0.0), 1.0)
    return [(1 - share) * a + share * b for a, b in zip(figures(cold), figures(hot))]


def figures(model):
    """Mean margins without assist and every assist level, at the drift supplies."""
    found = [model.mean(kind, v, 0, 0) for kind in KINDS for v in DRIFT_SUPPLIES]
    found += [model.nbl_level(c, v) for c in range(4) for v in DRIFT_SUPPLIES]
    found += [model.boost_level(c, v) for c in range(4) for v in DRIFT_SUPPLIES]
    return found


def main():
    try:
        env = ngspice.environment()
        found = codes.emulate(env["dir"])
        model = corner_model(env)
        measured = transistor_write_margin(env, model, found.nbl, found.bst)
        predicted = model.mean("wm", V0, found.nbl, found.bst)
        vmins = {(n, b): model.vmin(n, b) for n in range(4) for b in range(4)}
        gain = vmin_gain(model, found.nbl, found.bst)
        slack = min(model.slack(v, found.nbl, found.bst)[0] for v in (0.76, 0.80, 0.84))
        # Without the committed files (the first generation of the table) the drift is not
        # printed, so that a row on it fails as not measured.
        try:
            before = committed(env["corner"], env["temp"])
            drift = max(abs(a - b) for a, b in zip(figures(model), before))
        except FileNotFoundError as missing:
            print(f"model: no committed model to compare with: {missing}", file=sys.stderr)
            drift = None
    except (ngspice.SimulationError, codes.CodesError, snm.CurveError, ModelError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    model.extra["vmin"] = {f"{n}{b}": v for (n, b), v in vmins.items()}
    (Path(env["dir"]) / "model_fit.json").write_text(model.to_json())

    print(f"nbl_code = {found.nbl}")
    print(f"bst_code = {found.bst}")
    for kind, residual in model.residuals.items():
        print(f"{kind}_fit_max_mv = {1e3 * residual:.2f}")
    for kind in model.sigmas:
        print(f"{kind}_sigma_mv = {1e3 * model.sigma(kind, V0):.2f}")
    for code in range(4):
        print(f"nbl_c{code}_mv = {1e3 * model.nbl_level(code, V0):.1f}")
        print(f"boost_c{code}_mv = {1e3 * model.boost_level(code, V0):.1f}")
    print(f"wm_model_mv = {1e3 * predicted:.1f}")
    print(f"wm_transistor_mv = {1e3 * measured:.1f}")
    print(f"wm_error_mv = {1e3 * abs(predicted - measured):.1f}")
    print(f"vmin_none_mv = {1e3 * vmins[0, 0]:.0f}")
    print(f"vmin_code_mv = {1e3 * vmins[found.nbl, found.bst]:.0f}")
    print(f"vmin_gain_mv = {1e3 * gain:.0f}")
    print(f"code_slack_mv = {1e3 * slack:.1f}")
    if drift is not None:
        print(f"drift_mv = {1e3 * drift:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
