import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import nbl_write  # noqa: E402
from agola import ngspice, phases  # noqa: E402

BITCELL = ROOT / "build/xschem/bitcell.spice"

# a write in the control's order
WRITE = dict(write_bst_rise=0.6, write_we1_rise=0.7, write_wl_rise=1.0, write_we2_rise=3.9, write_wl_fall=9.5,
             write_we2_fall=10.0, write_bst_fall=10.4, write_we1_fall=13.2)


def timing(**changes):
    return phases.Phases(**{**WRITE, **changes}).check()


def levels(flip=()):
    """Measures of a run in which every cell ends as wanted, except those in flip."""
    values = {}
    for (bit, row), before in nbl_write.cells().items():
        want = nbl_write.DATA[bit] if row == 0 else before
        if (bit, row) in flip:
            want = 1 - want
        values[f"q{bit}_{row}"] = 0.76 * want
        values[f"qb{bit}_{row}"] = 0.76 * (1 - want)
    return values


def test_every_written_cell_starts_opposite_its_data():
    state = nbl_write.cells()
    assert all(state[bit, 0] != nbl_write.DATA[bit] for bit in range(nbl_write.BITS))
    assert {0, 1} <= set(nbl_write.DATA)


def test_clean_write_has_no_fails():
    assert nbl_write.count_fails(levels()) == 0


def test_unflipped_and_disturbed_cells_count():
    assert nbl_write.count_fails(levels({(0, 0)})) == 1
    assert nbl_write.count_fails(levels({(1, 0), (3, 0)})) == 2
    assert nbl_write.count_fails(levels({(2, 2)})) == 1
    assert nbl_write.count_fails(levels({(0, 0), (2, 2)})) == 2


def test_cell_near_its_metastable_point_counts_by_sign():
    values = levels()
    values["q1_0"], values["qb1_0"] = 0.40, 0.41
    assert nbl_write.count_fails(values) == 1
    values["q1_0"], values["qb1_0"] = 0.41, 0.40
    assert nbl_write.count_fails(values) == 0


def test_missing_measure_raises():
    values = levels()
    del values["qb3_0"]
    with pytest.raises(KeyError):
        nbl_write.count_fails(values)


def test_cells_are_judged_after_the_later_of_we1_and_the_boost():
    after = nbl_write.START + nbl_write.EDGE + nbl_write.SETTLE
    assert nbl_write.judge_time(timing()) == pytest.approx(13.2 + after)
    assert nbl_write.judge_time(timing(write_we1_fall=10.2, write_bst_fall=11.0)) == pytest.approx(11.0 + after)


def test_idle_load_makes_up_the_array():
    assert BITCELL.is_file(), "run make netlists first"
    lines = nbl_write.idle_load(BITCELL, len(nbl_write.cells()))
    assert len(lines) == 6
    assert all(line.endswith(" m=240") and line.count("m=") == 1 for line in lines)
    assert all(line.endswith(" m=252") for line in nbl_write.idle_load(BITCELL, 4))


@pytest.mark.parametrize("simulated", [256, 300])
def test_idle_load_of_no_cells_raises(simulated):
    with pytest.raises(ngspice.SimulationError):
        nbl_write.idle_load(BITCELL, simulated)


def test_idle_load_of_a_garbled_cell_raises():
    with pytest.raises(ngspice.SimulationError):
        nbl_write.idle_load(ROOT / "tests/cases/bitcell_five_devices.spice", 16)


def deck_lines(nbl_code=1, bst_code=2):
    env = {"header": "header.spice", "netlist": BITCELL, "vdd": 0.76}
    return nbl_write.deck(env, nbl_code, bst_code, timing()).splitlines()


def test_every_cell_is_on_the_boosted_supply():
    lines = deck_lines()
    cells = [line.split() for line in lines if line.startswith("Xc") and line.endswith(" bitcell")]
    assert len(cells) == len(nbl_write.cells())
    assert all(words[4] == "VDDA" for words in cells)
    idle = [line for line in lines if line.startswith("Xidle_")]
    assert len(idle) == 6 and all(line.endswith(f"m={256 - len(cells)}") for line in idle)
    assert "Xboost BST_EN B0 B1 HOLD VDDA VDD VDDP 0 boost" in lines


def test_codes_reach_their_own_bits():
    sources = {line.split()[0]: line for line in deck_lines(nbl_code=1, bst_code=2) if line.startswith("V")}
    assert sources["VC0"].endswith("pwl(0 {vdd*1})") and sources["VC1"].endswith("pwl(0 {vdd*0})")
    assert sources["VB0"].endswith("pwl(0 {vdd*0})") and sources["VB1"].endswith("pwl(0 {vdd*1})")


def test_boost_follows_the_control():
    start, edge = nbl_write.START, nbl_write.EDGE
    wave = next(line for line in deck_lines() if line.startswith("VBST_EN "))
    assert wave.endswith(f"pwl(0 0 {start + 0.6:.4f}n 0 {start + 0.6 + edge:.4f}n {{vdd}} "
                         f"{start + 10.4:.4f}n {{vdd}} {start + 10.4 + edge:.4f}n 0)")


def flip_log(flips, start=2.1e-9):
    lines = [f"twl = {start:e}"]
    for bit, flip in enumerate(flips):
        if flip is None:
            lines += [f"Error: measure  tflip{bit}  when(WHEN) : out of interval",
                      f" .meas tran tflip{bit} when v(xc{bit}_0.q)=v(xc{bit}_0.qb) fall=1 failed!"]
        else:
            lines.append(f"tflip{bit} = {flip:e}")
    return "\n".join(lines) + "\n"


JUDGE = 16.0


def test_slowest_flip_in_both_orders():
    assert nbl_write.slowest_flip(flip_log([3e-9, 5.1e-9, 4e-9, 2.5e-9]), JUDGE) == pytest.approx(3.0e-9)
    assert nbl_write.slowest_flip(flip_log([5.1e-9, 3e-9, 2.5e-9, 4e-9]), JUDGE) == pytest.approx(3.0e-9)


def test_cell_that_never_flips_takes_the_whole_window():
    found = nbl_write.slowest_flip(flip_log([3e-9, None, 4e-9, 2.5e-9]), JUDGE)
    assert found == pytest.approx(JUDGE * 1e-9 - 2.1e-9)


def test_missing_wordline_edge_raises():
    with pytest.raises(ngspice.SimulationError):
        nbl_write.slowest_flip(flip_log([3e-9] * 4).replace("twl", "tw"), JUDGE)


RAMP = """* flip measure test
V1 a 0 pwl(0 0 1n 1)
R1 a 0 1k
.tran 0.1n 2n
.meas tran ok when v(a)=0.5 rise=1
.meas tran {name} when v(a)=2 rise=1
.end
"""


def test_unflipped_cell_is_a_result(tmp_path):
    log = nbl_write.run_write(RAMP.format(name="tflip1"), tmp_path, "ramp")
    assert ngspice.measures(log, ["ok"])["ok"] == pytest.approx(0.5e-9, rel=0.01)


def test_other_failed_measure_still_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        nbl_write.run_write(RAMP.format(name="depth"), tmp_path, "ramp")
