#!/usr/bin/env python3
"""Margin model at one corner: cell and assist runs, the fit, Vmin for each code, and the
write margin at 0.76 V with the calibrated codes against the transistors.

The assist levels at 0.76 V are block runs of their own, so the comparison judges the fitted
cell equations, which never saw a run at 0.76 V."""
import os
import resource
import sys
from pathlib import Path

# The project's root takes the place of this folder on the path, so that `model` is the
# package and not this script; model.fit puts the benches back for the block runs.
sys.path[0] = str(Path(__file__).resolve().parents[1])
from agola import codes, ngspice, snm  # noqa: E402
from model import cell, fit  # noqa: E402
from model.margins import KINDS, V0, ModelError, NotMeasured, from_json, vmin_gain  # noqa: E402
from model.table import CORNER_PROCESS, OPERATING_SUPPLIES, process_counts, read_rings  # noqa: E402


def transistor_write_margin(env, model, nbl_code, bst_code):
    """Write margin at V0 with the codes' own assist levels, as the block runs at V0 gave them."""
    at = model.assist_supplies.index(V0)
    level, boost = model.nbl_levels[nbl_code][at], model.boost_levels[bst_code][at]
    cases = [cell.WriteCase(level, boost, one) for one in (False, True)]
    return min(cell.write_margins(fit.at_supply(env, V0), V0, cases, "wm_check"))


DATA = Path(__file__).resolve().parents[1] / "model" / "data"
# the assist runs inside the operating range, which are all that the table reads of the levels
DRIFT_SUPPLIES = (0.76, 0.80, 0.84)
# The other end of the temperature range gets only its assist levels at 0.76 V, where the margins
# are least, which keeps the added CPU within a minute (45 to 55 s).
FAR_SUPPLIES = (0.76,)


def figures(model, supplies=DRIFT_SUPPLIES):
    """Everything that the code table reads of a model: the mean margins without assist, every
    assist level and the sigmas, at the given supplies. {name: volts}"""
    found = {}
    for vdd in supplies:
        for kind in KINDS:
            found[f"{kind}_{vdd:g}V"] = model.mean(kind, vdd, 0, 0)
            found[f"{kind}_sigma_{vdd:g}V"] = model.sigma(kind, vdd)
        found.update(levels(model, vdd))
    return found


def levels(model, vdd):
    found = {}
    for code in range(4):
        found[f"nbl_c{code}_{vdd:g}V"] = model.nbl_level(code, vdd)
        found[f"boost_c{code}_{vdd:g}V"] = model.boost_level(code, vdd)
    return found


def committed_file(corner, temp, folder=DATA):
    return from_json((Path(folder) / f"{corner}_{temp:g}C.json").read_text())


def committed(corner, temp, folder=DATA):
    """The figures that the code table was generated from at this corner, drawn straight
    between the committed 0 C and 85 C model files."""
    cold, hot = (figures(committed_file(corner, t, folder)) for t in (0, 85))
    share = min(max(temp / 85.0, 0.0), 1.0)
    return {name: (1 - share) * cold[name] + share * hot[name] for name in cold}


def largest_change(found, before):
    """The largest change of any figure, and its name."""
    if set(found) != set(before):
        raise ModelError(f"figures {sorted(set(found) ^ set(before))} in only one of the models")
    return max((abs(found[name] - before[name]), name) for name in found)


def far_temperature(temp):
    return 85.0 if temp < 42.5 else 0.0


def far_levels(env):
    """Assist levels at FAR_SUPPLIES at the other end of the temperature range, where the
    committed file of that end carries little or no weight in committed(); their own folder
    keeps these runs apart from the corner's."""
    folder = Path(env["dir"]) / f"far_{far_temperature(env['temp']):g}C"
    folder.mkdir(exist_ok=True)
    there = fit.at_conditions(dict(env, dir=folder), env["vdd"], far_temperature(env["temp"]))
    nbl, boost = fit.assist_levels(there, supplies=FAR_SUPPLIES)
    found = {}
    for at, vdd in enumerate(FAR_SUPPLIES):
        for code in range(4):
            found[f"nbl_c{code}_{vdd:g}V"] = nbl[code][at]
            found[f"boost_c{code}_{vdd:g}V"] = boost[code][at]
    return found


def far_drift(env, folder=DATA):
    """Largest change of the assist levels at the far temperature against its committed file."""
    far = far_temperature(env["temp"])
    start = cpu_seconds()
    runs = far_levels(env)
    print(f"model: assist runs at {far:g} C took {cpu_seconds() - start:.0f} CPU s", file=sys.stderr)
    before = committed_file(env["corner"], far, folder)
    change, name = largest_change(runs, {n: v for vdd in FAR_SUPPLIES for n, v in levels(before, vdd).items()})
    return change, f"{name} at {far:g} C"


def calibration(env):
    """Supply and temperature at which the code emulation counted the rings."""
    setting = os.environ.get("AGOLA_CALIBRATION")
    if not setting:
        return env["vdd"], env["temp"]
    try:
        vdd, temp = (float(x) for x in setting.split(","))
    except ValueError:
        raise codes.CodesError(f"calibration {setting!r} is not VDD,TEMP") from None
    return vdd, temp


def ring_drift(found, corner, vdd, temp, path=DATA / "rings.csv"):
    """Largest difference in counts between the emulation and the committed ring counts."""
    if not Path(path).is_file():
        raise FileNotFoundError(path)
    expected = process_counts(read_rings(path), CORNER_PROCESS[corner], vdd, temp)
    return max(abs(found.count_n - expected[0]), abs(found.count_p - expected[1]))


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def not_measured(name, failure):
    print(f"model: {name} not measured: {failure}", file=sys.stderr)


def main():
    try:
        env = ngspice.environment()
        found = codes.emulate(env["dir"])
        model = fit.corner_model(env)
        measured = transistor_write_margin(env, model, found.nbl, found.bst)
        predicted = model.mean("wm", V0, found.nbl, found.bst)
        slack = min(model.slack(v, found.nbl, found.bst)[0] for v in OPERATING_SUPPLIES)

        # Without the committed files (the first generation of the table) no drift is
        # printed, so that a row on it fails as not measured.
        drift = rings = None
        try:
            near = largest_change(figures(model), committed(env["corner"], env["temp"]))
            drift, name = max(near, far_drift(env))
            print(f"model: largest change {1e3 * drift:.1f} mV, {name}", file=sys.stderr)
        except FileNotFoundError as missing:
            print(f"model: no committed model to compare with: {missing}", file=sys.stderr)
        try:
            rings = ring_drift(found, env["corner"], *calibration(env))
        except FileNotFoundError as missing:
            print(f"model: no committed ring counts to compare with: {missing}", file=sys.stderr)
    except (ngspice.SimulationError, codes.CodesError, snm.CurveError, ModelError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    # Vmin and onsets, each not measured where the model would leave its runs
    vmins = {}
    for n in range(4):
        for b in range(4):
            try:
                vmins[n, b] = model.vmin(n, b)
            except NotMeasured:
                vmins[n, b] = None
    model.extra["vmin"] = {f"{n}{b}": v for (n, b), v in vmins.items()}
    try:
        gain = vmin_gain(model, found.nbl, found.bst)
    except NotMeasured as failure:
        not_measured("vmin_gain", failure)
        gain = None
    except ModelError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    onsets = {}
    for assist in ("nbl", "boost"):
        try:
            onsets[assist] = model.onset(assist)
        except NotMeasured as failure:
            not_measured(f"onset_{assist}", failure)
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
    if vmins[found.nbl, found.bst] is None:
        not_measured("vmin_code", f"Vmin with codes {found.nbl}/{found.bst} lies below the lowest assist run")
    else:
        print(f"vmin_code_mv = {1e3 * vmins[found.nbl, found.bst]:.0f}")
    if gain is not None:
        print(f"vmin_gain_mv = {1e3 * gain:.0f}")
    for assist, vdd in onsets.items():
        print(f"onset_{assist}_mv = {1e3 * vdd:.0f}")
    print(f"code_slack_mv = {1e3 * slack:.1f}")
    if drift is not None:
        print(f"drift_mv = {1e3 * drift:.1f}")
    if rings is not None:
        print(f"ring_drift_counts = {rings:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
