import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import nbl_write  # noqa: E402
from agola import ngspice  # noqa: E402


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


def test_write_is_judged_after_the_write_ends():
    assert nbl_write.WL_RISE < nbl_write.WE2_RISE < nbl_write.WL_FALL < nbl_write.WE1_FALL < nbl_write.JUDGE


def flip_log(flips, start=2.1e-9):
    lines = [f"twl = {start:e}"]
    for bit, flip in enumerate(flips):
        if flip is None:
            lines += [f"Error: measure  tflip{bit}  when(WHEN) : out of interval",
                      f" .meas tran tflip{bit} when v(xc{bit}_0.q)=v(xc{bit}_0.qb) fall=1 failed!"]
        else:
            lines.append(f"tflip{bit} = {flip:e}")
    return "\n".join(lines) + "\n"


def test_slowest_flip_in_both_orders():
    assert nbl_write.slowest_flip(flip_log([3e-9, 5.1e-9, 4e-9, 2.5e-9])) == pytest.approx(3.0e-9)
    assert nbl_write.slowest_flip(flip_log([5.1e-9, 3e-9, 2.5e-9, 4e-9])) == pytest.approx(3.0e-9)


def test_cell_that_never_flips_takes_the_whole_window():
    found = nbl_write.slowest_flip(flip_log([3e-9, None, 4e-9, 2.5e-9]))
    assert found == pytest.approx(nbl_write.JUDGE * 1e-9 - 2.1e-9)


def test_missing_wordline_edge_raises():
    with pytest.raises(ngspice.SimulationError):
        nbl_write.slowest_flip(flip_log([3e-9] * 4).replace("twl", "tw"))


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
