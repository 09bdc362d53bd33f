import json
import math

import numpy as np
import pytest

from agola import ngspice
from agola.codes import read_table
from model import cell, margins, table
from model.margins import CornerModel, ModelError

CASES = table.Path(__file__).resolve().parent / "cases"
DATA = table.Path(__file__).resolve().parents[1] / "model" / "data"


def flat_model(wm=0.1, rsnm=0.3, hsnm=0.3, sigma=0.01, nbl=(0, 0, 0, 0), boost=(0, 0, 0, 0)):
    """A model whose margins are wm + 1 V/V dV (and so on) with equal sigma everywhere, and
    assist levels the same at every supply."""
    return CornerModel(
        "tt", 27.0,
        {"wm": [wm, 1.0, 0.0, 1.0, -1.0], "rsnm": [rsnm, 1.0, 0.0, 1.0], "hsnm": [hsnm, 1.0, 0.0, -1.0]},
        {"wm": 0.0, "rsnm": 0.0, "hsnm": 0.0}, (0.6, 0.8), {k: [sigma, sigma] for k in margins.KINDS},
        [0.7, 0.8, 0.9], [[n] * 3 for n in nbl], [[b] * 3 for b in boost]).check()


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


def test_vmin_follows_the_assist_level_of_the_code():
    # code 3 holds the bitline 60 mV down from 0.7 V up and at 60 mV x V / 0.7 V below, so
    # 0.07 + (V - 0.76) + 0.06 V / 0.7 = 0 at V = 0.69 / (1 + 0.06 / 0.7) = 0.6355 V
    model = flat_model(nbl=(0, -0.02, -0.04, -0.06))
    assert model.vmin(3, 0) == pytest.approx(0.6355, abs=1.5e-3)
    assert margins.vmin_gain(model, 3, 0) == pytest.approx(0.0545, abs=2e-3)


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


def test_assist_level_keeps_its_share_beyond_the_runs():
    model = flat_model(nbl=(0, -0.07, -0.07, -0.07))
    assert model.nbl_level(1, 0.35) == pytest.approx(-0.035)
    assert model.nbl_level(1, 0.75) == pytest.approx(-0.07)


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


@pytest.mark.parametrize("first, second", [((2, 0), (0, 3)), ((0, 3), (2, 0))])
def test_a_bin_takes_the_code_that_covers_both_of_its_dies(first, second):
    # two dies in one bin: each has its own best code, and only (2, 3) holds both
    slacks = np.full((2, 16), -0.05)
    for die, own in enumerate((first, second)):
        slacks[die, table.ALL_CODES.index(own)] = 0.05
        slacks[die, table.ALL_CODES.index((2, 3))] = 0.02
    pairs = {0: {(60, 60)}, 1: {(61, 60)}}
    result = table.assign((70, 80, 200, 210), (10, 20, 30, 250), pairs, slacks, {}, {})
    bin_ = table.bin_of((60, 60), (70, 80, 200, 210), (10, 20, 30, 250))
    assert result.codes[bin_] == (2, 3)
    assert result.worst[bin_] == pytest.approx(0.02)


def test_bin_of_matches_the_logic_lookup():
    found = read_table()
    for pair in [(40, 40), (55, 47), (49, 58), (75, 74), (34, 36)]:
        skew, speed = table.bin_of(pair, found.skew_edges, found.speed_edges)
        word = found.grid[skew * 5 + speed]
        assert found.lookup(*pair) == (word >> 4 & 3, word & 3)


def test_committed_table_follows_the_rule_from_the_committed_model():
    committed = read_table()
    models = table.read_models(DATA)
    rings = table.read_rings(DATA / "rings.csv")
    die_list = table.dies()
    slacks = table.die_slacks(table.corner_slacks(models), die_list)
    pairs = table.die_pairs(rings, die_list)
    result = table.assign(committed.skew_edges, committed.speed_edges, pairs, slacks, {}, {})
    assert table.as_table(result).grid == committed.grid
    assert result.worst_slack >= 0


def test_rendered_table_reads_back():
    result = table.Result((100, 116, 134, 160), (60, 102, 142, 200),
                          {(s, p): (s % 4, p % 4) for s in range(5) for p in range(5)},
                          {(s, p): 0.01 for s in range(5) for p in range(5)}, {}, 0, 0)
    path = table.Path(CASES).parent.parent / "build" / "rendered_table.txt"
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


def test_ci_corner_dies_sit_clear_of_every_edge():
    committed = read_table()
    rings = table.read_rings(DATA / "rings.csv")
    for process, found in table.corner_pairs(rings, table.CI_CALIBRATIONS).items():
        for pairs in found:
            assert len({committed.lookup(*pair) for pair in pairs}) == 1, process
