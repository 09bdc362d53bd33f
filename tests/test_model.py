import copy
import importlib.util
import itertools
import json
import math
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from agola import ngspice
from agola.codes import read_table
from model import cell, collect, margins, table
from model.margins import CornerModel, ModelError, NotMeasured

ROOT = table.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DATA = ROOT / "model" / "data"


def flat_model(wm=0.1, rsnm=0.3, hsnm=0.3, sigma=0.01, nbl=(0, 0, 0, 0), boost=(0, 0, 0, 0),
               supplies=(0.7, 0.8, 0.9), slope=1.0, corner="tt", temp=27.0):
    """A model whose margins are wm + slope dV (and so on) with equal sigma everywhere, and
    assist levels the same at every assist run."""
    return CornerModel(
        corner, temp,
        {"wm": [wm, slope, 0.0, 1.0, -1.0], "rsnm": [rsnm, slope, 0.0, 1.0], "hsnm": [hsnm, slope, 0.0, -1.0]},
        {"wm": 0.0, "rsnm": 0.0, "hsnm": 0.0}, (0.6, 0.8), {k: [sigma, sigma] for k in margins.KINDS},
        list(supplies), [[n] * len(supplies) for n in nbl], [[b] * len(supplies) for b in boost]).check()


def model_bench():
    """benches/model.py, which takes the name `model` on its own path, loaded under another."""
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = saved
    return module


# fit

def test_fit_recovers_known_coefficients():
    truth = [0.15, 0.5, 0.3, 0.9, -0.4]
    points = [(v, (n, b), float(np.dot(truth, margins._terms("wm", v, (n, b)))))
              for v in (0.5, 0.6, 0.8, 0.9) for n in (0.0, -0.1, -0.2) for b in (0.0, 0.1)]
    found, residual = margins.fit("wm", points)
    assert found == pytest.approx(truth, abs=1e-9)
    assert residual < 1e-9


def test_fit_refuses_points_that_do_not_fix_every_term():
    points = [(v, 0.0, 0.1 * v) for v in (0.5, 0.6, 0.7, 0.8, 0.9, 1.0)]
    with pytest.raises(ModelError):
        margins.fit("rsnm", points)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.1"])
def test_fit_refuses_a_point_that_is_no_number(bad):
    points = [(v, b, 0.1) for v in (0.5, 0.6, 0.7) for b in (0.0, 0.05, 0.1)]
    points[3] = (0.6, bad, 0.1)
    with pytest.raises(ModelError):
        margins.fit("rsnm", points)


# margins, worst and Vmin

def test_vmin_where_the_worst_margin_at_3_sigma_reaches_zero():
    # wm - 3 sigma = 0.07 + (V - 0.76) is zero at 0.69 V
    assert flat_model().vmin(0, 0) == pytest.approx(0.690, abs=1.5e-3)


@pytest.mark.parametrize("kind", ["rsnm", "hsnm"])
def test_vmin_holds_the_read_margins_at_their_limit(kind):
    # 0.15 + (V - 0.76) - 30 mV reaches the 60 mV limit at 0.70 V (and zero at 0.64 V)
    assert flat_model(wm=0.3, **{kind: 0.15}).vmin(0, 0) == pytest.approx(0.700, abs=1.5e-3)


def test_vmin_follows_the_assist_level_of_the_code():
    # code 3 holds the bitline 60 mV down, so 0.07 + (V - 0.76) + 0.06 = 0 at 0.63 V, inside
    # the assist runs
    model = flat_model(nbl=(0, -0.02, -0.04, -0.06), supplies=(0.6, 0.7, 0.8, 0.9))
    assert model.vmin(3, 0) == pytest.approx(0.630, abs=1.5e-3)
    assert margins.vmin_gain(model, 3, 0) == pytest.approx(0.060, abs=2e-3)


def test_vmin_below_the_assist_runs_is_not_measured():
    model = flat_model(nbl=(0, -0.02, -0.04, -0.06))
    assert model.vmin(0, 0) == pytest.approx(0.690, abs=1.5e-3)
    with pytest.raises(NotMeasured):
        model.vmin(3, 0)
    with pytest.raises(NotMeasured):
        margins.vmin_gain(model, 3, 0)


def test_vmin_gain_with_both_at_the_floor_is_not_measured():
    deep = dict(rsnm=0.5, hsnm=0.8, nbl=(0, -0.1, -0.2, -0.3), supplies=(0.4, 0.7, 0.9))
    model = flat_model(wm=0.5, **deep)
    assert model.vmin(0, 0) == model.vmin(3, 0) == margins.VMIN_FLOOR
    with pytest.raises(NotMeasured):
        margins.vmin_gain(model, 3, 0)
    # with only the coded Vmin at the floor, the gain is a figure (at least that much)
    assert margins.vmin_gain(flat_model(wm=0.1, **deep), 3, 0) == pytest.approx(0.690 - 0.450, abs=2e-3)


@pytest.mark.parametrize("wm, rsnm, kind, expected", [
    (0.08, 0.10, "rsnm", 0.01), (0.04, 0.13, "wm", 0.01), (0.20, 0.30, "hsnm", 0.01)])
def test_slack_counts_each_margin_from_its_own_limit(wm, rsnm, kind, expected):
    # at 0.76 V, less 30 mV for 3 sigma: wm against 0, rsnm and hsnm against 60 mV
    model = flat_model(wm=wm, rsnm=rsnm, hsnm=0.10 if kind == "hsnm" else 0.30)
    slack, found = model.slack(0.76, 0, 0)
    assert found == kind
    assert slack == pytest.approx(expected)


@pytest.mark.parametrize("wm, rsnm, nbl, boost", [(0.1, 0.3, 0.690, 0.550), (0.2, 0.15, 0.590, 0.700)])
def test_onset_is_where_each_margin_without_assist_reaches_its_limit(wm, rsnm, nbl, boost):
    # wm - 30 mV + (V - 0.76) reaches zero, rsnm - 30 mV + (V - 0.76) reaches 60 mV; the hold
    # margin, which no onset serves, fails first and changes neither
    model = flat_model(wm=wm, rsnm=rsnm, hsnm=0.12)
    assert model.onset("nbl") == pytest.approx(nbl, abs=1.5e-3)
    assert model.onset("boost") == pytest.approx(boost, abs=1.5e-3)


def test_onset_out_of_the_model_is_not_measured():
    with pytest.raises(NotMeasured):
        flat_model(wm=0.6).onset("nbl")
    with pytest.raises(NotMeasured):
        flat_model(rsnm=-0.2).onset("boost")


def test_boost_lowers_the_write_margin_and_raises_the_read_margin():
    model = flat_model(boost=(0, 0.05, 0.1, 0.15))
    assert model.mean("wm", 0.76, 0, 3) == pytest.approx(0.1 - 0.15)
    assert model.mean("rsnm", 0.76, 0, 3) == pytest.approx(0.3 + 0.15)


@pytest.mark.parametrize("wm, rsnm, kind", [(0.1, 0.2, "wm"), (0.2, 0.1, "rsnm")])
def test_worst_takes_the_smaller_margin_in_either_order(wm, rsnm, kind):
    margin, found = flat_model(wm=wm, rsnm=rsnm).worst(0.76, 0, 0)
    assert found == kind
    assert margin == pytest.approx(0.1 - 0.03)


def test_vmin_is_none_where_the_cell_fails_even_at_the_top():
    assert flat_model(wm=-0.5).vmin(0, 0) is None
    with pytest.raises(ModelError):
        margins.vmin_gain(flat_model(wm=-0.5), 0, 0)


def test_sigma_runs_straight_between_its_points_and_on_below():
    model = flat_model()
    model.sigmas["wm"] = [0.02, 0.01]
    assert model.sigma("wm", 0.7) == pytest.approx(0.015)
    assert model.sigma("wm", 0.5) == pytest.approx(0.025)
    assert model.sigma("wm", 0.9) == pytest.approx(0.01)


def test_assist_level_below_its_runs_is_not_measured_and_code_0_is_none():
    model = flat_model(nbl=(0, -0.07, -0.07, -0.07), boost=(-0.002, 0.05, 0.05, 0.05))
    assert model.nbl_level(1, 0.75) == pytest.approx(-0.07)
    assert model.boost_level(0, 0.75) == pytest.approx(-0.002)
    assert model.nbl_level(0, 0.65) == 0.0 and model.boost_level(0, 0.65) == 0.0
    for level in (model.nbl_level, model.boost_level):
        with pytest.raises(NotMeasured):
            level(1, 0.65)


def test_a_garbled_model_file_fails():
    text = flat_model().to_json()
    with pytest.raises(ModelError):
        margins.from_json(text[:-20])
    data = json.loads(text)
    del data["sigmas"]["hsnm"]
    with pytest.raises(ModelError):
        margins.from_json(json.dumps(data))
    data = json.loads(text)
    data["nbl_levels"] = data["nbl_levels"][:3]
    with pytest.raises(ModelError):
        margins.from_json(json.dumps(data))


# cell measurements

def test_combined_sigma_adds_in_quadrature():
    assert cell.combined_sigma([1.0, 2.0], [3.0, 4.0]) == pytest.approx(math.sqrt(73))
    with pytest.raises(ValueError):
        cell.combined_sigma([1.0], [3.0, 4.0])


def test_threshold_sigma_is_pelgrom_from_the_kit_file():
    devices = [cell.Device("XMPD1", ("Q", "QB", "VSS", "VSS"), "sg13_lv_nmos", ("w=0.6u", "l=0.13u")),
               cell.Device("XMPU1", ("Q", "QB", "VDDA", "VDDA"), "sg13_lv_pmos", ("w=0.15u", "l=0.13u"))]
    found = cell.threshold_sigmas(devices, CASES / "moslv_mismatch_excerpt.lib")
    assert found[0] == pytest.approx(0.0039 / math.sqrt(0.078))
    assert found[1] == pytest.approx(0.0022 / math.sqrt(0.0195))


def test_threshold_sigma_fails_without_the_parameter(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("* nothing\n")
    device = cell.Device("XM", ("D", "G", "S", "B"), "sg13_lv_nmos", ("w=0.6u", "l=0.13u"))
    with pytest.raises(ngspice.SimulationError):
        cell.threshold_sigmas([device], path)


def _crossing(at, one):
    wordline = np.linspace(0, 1.2, 1201)
    falling = np.clip(0.8 - 4 * (wordline - at), 0, 0.8)
    rising = 0.8 - falling
    return (wordline, rising, falling) if one else (wordline, falling, rising)


@pytest.mark.parametrize("one", [False, True])
def test_flip_margin_is_vdd_less_the_crossing(one):
    wordline, q, qb = _crossing(0.5, one)
    assert cell.flip_margin(wordline, q, qb, 0.8, one) == pytest.approx(0.8 - 0.6, abs=2e-3)


def test_flip_margin_reads_negative_above_vdd():
    wordline, q, qb = _crossing(1.0, False)
    assert cell.flip_margin(wordline, q, qb, 0.8, False) == pytest.approx(-0.3, abs=2e-3)


def test_flip_margin_fails_on_a_cell_in_the_wrong_state_or_never_flipping():
    wordline, q, qb = _crossing(0.5, False)
    with pytest.raises(ngspice.SimulationError):
        cell.flip_margin(wordline, q, qb, 0.8, True)
    with pytest.raises(ngspice.SimulationError):
        cell.flip_margin(wordline, np.full_like(q, 0.8), np.zeros_like(q), 0.8, False)


def test_bitcell_devices_read_from_a_netlist():
    devices = cell.bitcell_devices(CASES / "bitcell_netlist.spice")
    assert len(devices) == 6
    assert {d.model for d in devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_bitcell_with_five_devices_fails():
    with pytest.raises(ngspice.SimulationError):
        cell.bitcell_devices(CASES / "bitcell_five_devices.spice")


def test_shifted_cell_moves_one_gate_the_right_way():
    devices = cell.bitcell_devices(CASES / "bitcell_netlist.spice")
    lines, names = cell.shifted_cells(devices)
    assert len(names) == 12
    text = "\n".join(lines)
    nmos = next(i for i, d in enumerate(devices) if "nmos" in d.model)
    pmos = next(i for i, d in enumerate(devices) if "pmos" in d.model)
    block = text.split(f".subckt {names[nmos, 1]} ")[1].split(".ends")[0]
    assert f"Vshift shifted {devices[nmos].pins[1]} -0.0100" in block
    block = text.split(f".subckt {names[pmos, 1]} ")[1].split(".ends")[0]
    assert f"Vshift shifted {devices[pmos].pins[1]} 0.0100" in block


# code table

def test_triangle_weights_at_the_corners_and_between():
    assert table.triangle_weights(1, -1)["fs"] == pytest.approx(1)
    assert table.triangle_weights(0, 0)["tt"] == pytest.approx(1)
    weights = table.triangle_weights(0.5, 0.0)
    assert weights["tt"] == pytest.approx(0.5)
    assert weights["ff"] == pytest.approx(0.25) and weights["fs"] == pytest.approx(0.25)
    assert sum(table.triangle_weights(-0.3, 0.7).values()) == pytest.approx(1)
    with pytest.raises(ModelError):
        table.triangle_weights(1.5, 0)


def test_least_assist_takes_the_fewest_steps():
    slacks = np.full(16, -1.0)
    slacks[table.ALL_CODES.index((3, 0))] = 0.01
    slacks[table.ALL_CODES.index((1, 1))] = 0.001
    assert table.least_assist(slacks) == (1, 1)
    assert table.least_assist(np.full(16, -1.0)) is None


def test_least_assist_among_equal_steps_takes_less_boost():
    slacks = np.full(16, -1.0)
    for code, slack in (((0, 2), 0.05), ((1, 1), 0.01), ((2, 0), 0.01)):
        slacks[table.ALL_CODES.index(code)] = slack
    assert table.least_assist(slacks) == (2, 0)
    slacks[table.ALL_CODES.index((2, 0))] = -0.001
    assert table.least_assist(slacks) == (1, 1)


def test_corner_slacks_count_from_the_limits():
    models = {key: flat_model(wm=0.08, rsnm=0.10, hsnm=0.12)
              for key in itertools.product(table.PROCESSES, table.OPERATING_TEMPS)}
    found = table.corner_slacks(models)["ss"][table.ALL_CODES.index((0, 0))]
    # lowest at 0.76 V: 80 - 30, 100 - 30 - 60 and 120 - 30 - 60 mV
    assert found == pytest.approx([0.05, 0.01, 0.03])


# far edges: every pair below gives skew bin 0 or 1 and speed bin 3
EDGES = ((70, 80, 200, 210), (10, 20, 30, 250))


def one_bin(slacks, pairs):
    result = table.assign(*EDGES, table.layout(pairs, {}), np.array(slacks))
    return result, table.bin_of(next(iter(pairs[0])), *EDGES)


@pytest.mark.parametrize("first, second", [((2, 0), (0, 3)), ((0, 3), (2, 0))])
def test_a_bin_takes_the_code_that_covers_both_of_its_dies(first, second):
    # two dies in one bin: each has its own best code, and only (2, 3) holds both
    slacks = np.full((2, 16), -0.05)
    for die, own in enumerate((first, second)):
        slacks[die, table.ALL_CODES.index(own)] = 0.05
        slacks[die, table.ALL_CODES.index((2, 3))] = 0.02
    result, bin_ = one_bin(slacks, {0: {(60, 60)}, 1: {(61, 60)}})
    assert result.codes[bin_] == (2, 3)
    assert result.worst[bin_] == pytest.approx(0.02)


def test_a_bin_takes_the_least_assist_not_the_most_slack():
    slacks = np.full((1, 16), -0.01)
    slacks[0, table.ALL_CODES.index((1, 0))] = 0.001
    slacks[0, table.ALL_CODES.index((3, 3))] = 0.2
    result, bin_ = one_bin(slacks, {0: {(60, 60)}})
    assert result.codes[bin_] == (1, 0)
    assert result.worst[bin_] == pytest.approx(0.001)
    assert result.steps == pytest.approx(1) and result.boost_steps == 0


def test_a_bin_that_no_code_holds_takes_the_largest_worst_slack():
    slacks = np.full((2, 16), -0.05)
    slacks[:, table.ALL_CODES.index((1, 1))] = -0.02
    slacks[:, table.ALL_CODES.index((3, 3))] = [-0.01, -0.03]
    result, bin_ = one_bin(slacks, {0: {(60, 60)}, 1: {(61, 60)}})
    assert result.codes[bin_] == (1, 1)
    assert table.score(result)[0] == pytest.approx(-0.02)


def test_an_empty_bin_takes_the_code_of_its_nearest_dies():
    slacks = np.full((1, 16), -0.01)
    slacks[0, table.ALL_CODES.index((0, 2))] = 0.01
    result, bin_ = one_bin(slacks, {0: {(60, 60)}})
    assert set(result.codes.values()) == {(0, 2)}


def test_score_puts_cover_then_assist_then_slack_then_clearance():
    def result(worst, steps, straddles, near_edges=0):
        return table.Result(*EDGES, {}, {(0, 0): worst}, steps, 0.0, straddles, near_edges)

    ranked = [result(-0.01, 0, 0), result(0.005, 10, 0), result(0.004, 5, 3), result(0.020, 5, 3),
              result(0.020, 5, 0, 4), result(0.020, 5, 0)]
    assert sorted(reversed(ranked), key=table.score) == ranked


def test_bin_of_matches_the_logic_lookup():
    found = read_table()
    for pair in [(40, 40), (55, 47), (49, 58), (75, 74), (34, 36)]:
        skew, speed = table.bin_of(pair, found.skew_edges, found.speed_edges)
        word = found.grid[skew * 5 + speed]
        assert found.lookup(*pair) == (word >> 4 & 3, word & 3)
        assert table.BINS[table.bin_indices(np.array(pair[0]), np.array(pair[1]), found.skew_edges,
                                            found.speed_edges)] == (skew, speed)


# made-up corners with known needs: one process is 30 mV short of write margin (NBL 1, 50 mV
# a step, holds it), one is 40 mV short of read SNM (boost 2, 30 mV a step), and the ring
# counts part them widely
SYNTHETIC_COUNTS = {"tt": (80, 80), "ss": (60, 60), "ff": (100, 100), "sf": (60, 100), "fs": (100, 60)}


def synthetic_corners(nbl_process, boost_process):
    models = {}
    for process, temp in itertools.product(table.PROCESSES, table.OPERATING_TEMPS):
        models[process, temp] = flat_model(wm=0.0 if process == nbl_process else 0.2,
                                           rsnm=0.05 if process == boost_process else 0.2,
                                           nbl=(0, -0.05, -0.10, -0.15), boost=(0, 0.03, 0.06, 0.09), slope=0.0)
    supplies, temps = [0.76, 0.80, 0.84], [0.0, 27.0, 85.0]
    counts = {(process, vdd, temp): tuple(round(c * vdd / 0.8) for c in SYNTHETIC_COUNTS[process])
              for process in table.PROCESSES for vdd in supplies for temp in temps}
    return models, (counts, supplies, temps)


@pytest.mark.parametrize("nbl_process, boost_process", [("sf", "fs"), ("fs", "sf"), ("ss", "ff")])
def test_made_up_corner_dies_get_the_least_assist_each_needs(nbl_process, boost_process):
    models, rings = synthetic_corners(nbl_process, boost_process)
    result = table.build(models, rings, step=0.5, passes=1)
    expected = {process: {(0, 0)} for process in table.PROCESSES}
    expected[nbl_process] = {(1, 0)}
    expected[boost_process] = {(0, 2)}
    assert table.corner_words(table.as_table(result), rings) == expected
    assert result.worst_slack >= 0
    assert result.straddles == 0


# the committed table against the committed model

@pytest.fixture(scope="module")
def committed_model():
    return table.read_models(DATA), table.read_rings(DATA / "rings.csv")


def test_committed_table_follows_the_rule_from_the_committed_model(committed_model):
    committed = read_table()
    models, rings = committed_model
    die_list = table.dies()
    slacks = table.die_slacks(table.corner_slacks(models), die_list)
    dies_layout = table.layout(table.die_pairs(rings, die_list), table.corner_pairs(rings))
    result = table.assign(committed.skew_edges, committed.speed_edges, dies_layout, slacks)
    assert table.as_table(result).grid == committed.grid
    assert result.worst_slack >= 0


def test_committed_corner_dies_get_words_by_their_needs(committed_model):
    models, rings = committed_model
    slacks = table.corner_slacks(models)
    words = table.corner_words(read_table(), rings)
    kinds = {kind: k for k, kind in enumerate(margins.KINDS)}
    none = table.ALL_CODES.index((0, 0))
    needs = {}
    for process, found in words.items():
        needs[process] = table.least_assist(slacks[process].min(axis=1))
        reads_hold = min(slacks[process][none, kinds["rsnm"]], slacks[process][none, kinds["hsnm"]]) >= 0
        writes_hold = slacks[process][none, kinds["wm"]] >= 0
        for word in found:
            assert slacks[process][table.ALL_CODES.index(word)].min() >= 0, (process, word)
            assert word[1] == 0 or not reads_hold, f"{process} reads hold without boost, given {word}"
            assert word[0] == 0 or not writes_hold, f"{process} writes hold without NBL, given {word}"
    for first, second in itertools.combinations(words, 2):
        if needs[first] != needs[second]:
            assert not words[first] & words[second], (first, second)


def test_committed_corner_dies_sit_clear_of_every_edge(committed_model):
    # every calibration of the grid (the ring runs' supplies and temperatures among them)
    committed = read_table()
    _, rings = committed_model
    for process, found in table.corner_pairs(rings).items():
        for pairs in found:
            assert len({committed.lookup(*pair) for pair in pairs}) == 1, process


def test_rendered_table_reads_back():
    result = table.Result((100, 116, 134, 160), (60, 102, 142, 200),
                          {(s, p): (s % 4, p % 4) for s in range(5) for p in range(5)},
                          {(s, p): 0.01 for s in range(5) for p in range(5)})
    path = ROOT / "build" / "rendered_table.txt"
    path.parent.mkdir(exist_ok=True)
    path.write_text(table.render(result, "test"))
    found = read_table(path)
    assert found == table.as_table(result)


def test_ring_counts_with_a_missing_corner_fail(tmp_path):
    lines = (DATA / "rings.csv").read_text().splitlines()
    path = tmp_path / "rings.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith("fs,")) + "\n")
    with pytest.raises(ModelError):
        table.read_rings(path)


def test_ring_counts_are_drawn_between_their_neighbours():
    # count_n follows the supply (40, 80, 120) and count_p the temperature (10, 37, 95)
    supplies, temps = [0.76, 0.80, 0.84], [0.0, 27.0, 85.0]
    counts = {("tt", vdd, temp): (round(1000 * (vdd - 0.72)), round(10 + temp)) for vdd in supplies for temp in temps}
    rings = (counts, supplies, temps)
    assert table.process_counts(rings, "tt", 0.77, 6.75) == pytest.approx([50, 16.75])
    assert table.process_counts(rings, "tt", 0.83, 70.5) == pytest.approx([110, 80.5])
    assert table.process_counts(rings, "tt", 0.80, 27.0) == pytest.approx([80, 37])


# margin fit from the cell runs

def lobes(upper, lower, snm=None):
    return SimpleNamespace(upper=upper, lower=lower, snm=min(upper, lower) if snm is None else snm)


@pytest.mark.parametrize("upper, lower, slope", [(0.10, 0.15, 0.1), (0.15, 0.10, 0.3)])
def test_lobe_sigma_follows_the_smaller_lobe(upper, lower, slope):
    from model import fit
    # each device's 10 mV shift moves the upper lobe 1 mV and the lower 3 mV
    shifted = [(lobes(upper + 0.001, lower + 0.003), lobes(upper - 0.001, lower - 0.003)) for _ in range(6)]
    found = fit.lobe_sigma(lobes(upper, lower), shifted, [0.02] * 6)
    assert found == pytest.approx(math.sqrt(6) * slope * 0.02)


def test_corner_model_fits_the_worse_write_and_the_smaller_lobes(monkeypatch):
    from model import fit
    truth = {"wm": [0.15, 0.5, 0.3, 0.9, -0.4], "rsnm": [0.12, 0.4, 0.1, 0.6], "hsnm": [0.25, 0.45, 0.0, -0.2]}

    def write_margins(env, vdd, cases, name):
        found = []
        for case in cases:
            if case.cell != "bitcell":
                # 2 mV a 10 mV shift on every device
                found.append(0.1 + (0.002 if case.cell.endswith("_up") else -0.002))
                continue
            margin = float(np.dot(truth["wm"], margins._terms("wm", vdd, (case.nbl, case.boost))))
            # the write of 1 is 20 mV the worse without NBL, the write of 0 with it
            found.append(margin - (0.02 if case.one == (case.nbl == 0) else 0.0))
        return found

    def butterflies(env, cases, name):
        found = []
        for case in cases:
            vdd, read = case.blb, case.wl > 0
            kind, level = ("rsnm", case.vdda - vdd) if read else ("hsnm", case.bl)
            snm = float(np.dot(truth[kind], margins._terms(kind, vdd, level)))
            # the read's upper lobe is the smaller, the hold's lower one
            upper, lower = (snm, snm + 0.05) if read else (snm + 0.05, snm)
            if case.cell != "bitcell":
                sign = 1 if case.cell.endswith("_up") else -1
                upper, lower = upper + sign * 0.001, lower + sign * 0.003
            found.append(lobes(upper, lower, snm))
        return found

    supplies = len(fit.ASSIST_SUPPLIES)
    levels = ([[-0.05 * code] * supplies for code in range(4)], [[0.03 * code] * supplies for code in range(4)])
    monkeypatch.setattr(cell, "threshold_sigmas", lambda devices, path: [0.02] * len(devices))
    monkeypatch.setattr(cell, "write_margins", write_margins)
    monkeypatch.setattr(cell, "butterflies", butterflies)
    monkeypatch.setattr(fit, "assist_levels", lambda env, *args, **kwargs: levels)
    model = fit.corner_model({"netlist": CASES / "bitcell_netlist.spice", "corner": "tt", "temp": 27.0})

    assert model.coefficients["wm"] == pytest.approx([0.13, 0.5, 0.3, 0.9, -0.4], abs=1e-6)
    assert model.coefficients["rsnm"] == pytest.approx(truth["rsnm"], abs=1e-6)
    assert model.coefficients["hsnm"] == pytest.approx(truth["hsnm"], abs=1e-6)
    for kind, slope in (("wm", 0.2), ("rsnm", 0.1), ("hsnm", 0.3)):
        assert model.sigmas[kind] == pytest.approx([math.sqrt(6) * slope * 0.02] * 2), kind


# model bench

@pytest.mark.parametrize("margins_found", [[0.05, 0.03], [0.03, 0.05]])
def test_transistor_write_margin_is_the_worse_write(monkeypatch, margins_found):
    bench = model_bench()
    monkeypatch.setattr(bench.fit, "at_supply", lambda env, vdd: env)
    monkeypatch.setattr(bench.cell, "write_margins", lambda env, vdd, cases, name: margins_found)
    model = flat_model(supplies=(0.7, 0.76, 0.9))
    assert bench.transistor_write_margin({}, model, 1, 1) == pytest.approx(0.03)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_is_the_largest_change_either_way(sign):
    bench = model_bench()
    found = {"a": 0.100, "b": 0.200, "c": 0.300}
    before = {"a": 0.100 + sign * 0.001, "b": 0.200 - sign * 0.030, "c": 0.300 + sign * 0.010}
    change, name = bench.largest_change(found, before)
    assert change == pytest.approx(0.030) and name == "b"
    with pytest.raises(ModelError):
        bench.largest_change(found, {"a": 0.1, "b": 0.2})


@pytest.mark.parametrize("edit, change", [
    (lambda model: model.sigmas["rsnm"].__setitem__(1, 0.02), 0.010),
    (lambda model: model.nbl_levels[2].__setitem__(1, -0.112), 0.012),
    (lambda model: model.boost_levels[3].__setitem__(2, 0.078), 0.012),
    (lambda model: model.coefficients["hsnm"].__setitem__(0, 0.307), 0.007),
])
def test_drift_sees_every_figure_that_the_table_reads(edit, change):
    bench = model_bench()
    before = flat_model(nbl=(0, -0.05, -0.10, -0.15), boost=(0, 0.03, 0.06, 0.09), supplies=(0.76, 0.80, 0.84))
    after = copy.deepcopy(before)
    edit(after)
    assert bench.largest_change(bench.figures(after), bench.figures(before))[0] == pytest.approx(change)


def test_committed_figures_run_from_the_cold_file_to_the_hot(tmp_path):
    bench = model_bench()
    for temp, wm in ((0, 0.10), (85, 0.20)):
        model = flat_model(wm=wm, corner="sf_cold", temp=float(temp))
        (tmp_path / f"sf_cold_{temp}C.json").write_text(model.to_json())
    for temp, expected in ((0, 0.10), (21.25, 0.125), (85, 0.20)):
        assert bench.committed("sf_cold", temp, tmp_path)["wm_0.76V"] == pytest.approx(expected)


@pytest.mark.parametrize("temp, far", [(0.0, 85.0), (27.0, 85.0), (85.0, 0.0)])
def test_far_drift_runs_the_other_end_and_compares_its_file(monkeypatch, tmp_path, temp, far):
    bench = model_bench()
    committed = flat_model(nbl=(0, -0.05, -0.10, -0.15), boost=(0, 0.03, 0.06, 0.09),
                           supplies=(0.76, 0.80, 0.84), corner="ff_hot", temp=far)
    (tmp_path / f"ff_hot_{far:g}C.json").write_text(committed.to_json())
    asked = {}

    def at_conditions(env, vdd, temp=None):
        asked["temp"] = temp
        return env

    def assist_levels(env, supplies):
        asked["supplies"] = tuple(supplies)
        nbl = [[committed.nbl_level(c, v) for v in supplies] for c in range(4)]
        boost = [[committed.boost_level(c, v) for v in supplies] for c in range(4)]
        boost[2][-1] += 0.007
        return nbl, boost

    monkeypatch.setattr(bench.fit, "at_conditions", at_conditions)
    monkeypatch.setattr(bench.fit, "assist_levels", assist_levels)
    change, name = bench.far_drift({"dir": tmp_path, "corner": "ff_hot", "temp": temp, "vdd": 0.84}, tmp_path)
    assert asked == {"temp": far, "supplies": bench.FAR_SUPPLIES}
    assert change == pytest.approx(0.007)
    assert name.startswith(f"boost_c2_{bench.FAR_SUPPLIES[-1]:g}V")


def test_ring_drift_is_the_larger_count_change(tmp_path):
    bench = model_bench()
    lines = ["process,vdd_v,temp_c,count_n,count_p"]
    lines += [f"{p},{v},{t},{50 + round(50 * (v - 0.76))},{60}" for p in table.PROCESSES
              for v in (0.76, 0.8, 0.84) for t in (0.0, 27.0, 85.0)]
    path = tmp_path / "rings.csv"
    path.write_text("\n".join(lines) + "\n")
    # 0.78 V lies halfway, at 51 and 60
    for counts, expected in (((53, 60), 2), ((51, 57), 3)):
        found = SimpleNamespace(count_n=counts[0], count_p=counts[1])
        assert bench.ring_drift(found, "ss_cold", 0.78, 27.0, path) == pytest.approx(expected)
    with pytest.raises(FileNotFoundError):
        bench.ring_drift(found, "ss_cold", 0.78, 27.0, tmp_path / "none.csv")


# gathering the runs

def ring_runs(folder, leave_out=(), repeat=()):
    for corner, vdd, temp in itertools.product(table.CORNER_PROCESS, collect.RING_SUPPLIES, collect.RING_TEMPS):
        for copy_ in range(1 + ((corner, vdd, temp) in repeat) - ((corner, vdd, temp) in leave_out)):
            run = folder / "spec" / "rings" / f"{corner}_temp_{temp:g}_vdd_{vdd:g}_{copy_}"
            run.mkdir(parents=True)
            header = f"* {corner} temp={temp:g} vdd={vdd:g}\n.temp {temp:g}\n.param vdd={vdd:g}\n"
            (run / "header.spice").write_text(header)
            (run / "command.log").write_text(f"count_n = 50\ncount_p = {40 + round(100 * vdd)}\n")
    return folder


def test_collect_writes_every_ring_run(tmp_path):
    out = tmp_path / "rings.csv"
    collect.rings(ring_runs(tmp_path / "runs"), out)
    found = table.read_rings(out)
    assert len(found[0]) == 45
    assert found[0]["sf", 0.8, 27.0] == (50, 120)


@pytest.mark.parametrize("leave_out, repeat", [
    ((("sf_cold", 0.8, 27.0),), ()),
    ((("sf_cold", 0.8, 27.0),), (("tt", 0.8, 27.0),)),
    ((), (("tt", 0.8, 27.0),)),
])
def test_collect_refuses_missing_or_repeated_ring_runs(tmp_path, leave_out, repeat):
    runs = ring_runs(tmp_path / "runs", leave_out, repeat)
    with pytest.raises(ModelError):
        collect.rings(runs, tmp_path / "rings.csv")
    assert not (tmp_path / "rings.csv").exists()


def test_collect_refuses_a_ring_run_without_counts(tmp_path):
    runs = ring_runs(tmp_path / "runs")
    next((runs / "spec" / "rings").iterdir()).joinpath("command.log").write_text("count_n = 50\n")
    with pytest.raises(ModelError):
        collect.rings(runs, tmp_path / "rings.csv")


@pytest.mark.parametrize("leave_out, repeat", [(("fs_hot", 85.0), None), (("fs_hot", 85.0), ("tt", 0.0))])
def test_collect_refuses_missing_or_repeated_model_runs(tmp_path, leave_out, repeat):
    for corner, temp in itertools.product(table.CORNER_PROCESS, table.OPERATING_TEMPS):
        for copy_ in range(1 + ((corner, temp) == repeat) - ((corner, temp) == leave_out)):
            run = tmp_path / "spec" / "model" / f"{corner}_temp_{temp:g}_{copy_}"
            run.mkdir(parents=True)
            (run / "header.spice").write_text(f"* {corner}\n.temp {temp:g}\n.param vdd=0.8\n")
            (run / "model_fit.json").write_text(flat_model(corner=corner, temp=temp).to_json())
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(ModelError):
        collect.models(tmp_path, out)
    assert not list(out.iterdir())


# assist levels against code

def test_monotone_levels_pass_and_a_code_that_gives_less_fails():
    from model import fit
    nbl = [[0.0, 0.0], [-0.05, -0.06], [-0.10, -0.12], [-0.15, -0.18]]
    boost = [[0.0, 0.0], [0.04, 0.05], [0.08, 0.09], [0.12, 0.14]]
    fit.monotone(nbl, boost, (0.76, 0.84))
    for table, code in ((nbl, 2), (boost, 3)):
        bad = [row[:] for row in table]
        bad[code][1] = table[code - 1][1] - 0.01 * (1 if table is boost else -1)
        with pytest.raises(ModelError):
            fit.monotone(bad if table is nbl else nbl, bad if table is boost else boost, (0.76, 0.84))
