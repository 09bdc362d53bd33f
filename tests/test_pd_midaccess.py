import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pd_midaccess  # noqa: E402
from agola import ngspice  # noqa: E402

CELL = ROOT / "tests" / "cases" / "bitcell_netlist.spice"


def test_disturbed_counts_flipped_cells_outside_the_word():
    expected = {(0, 0): 1, (0, 1): 0, (0, 2): 1, (1, 0): 0}
    levels = {(0, 0): -0.7, (0, 1): 0.7, (0, 2): 0.7, (1, 0): -0.7}
    assert pd_midaccess.count_disturbed(levels, expected, set()) == 2
    assert pd_midaccess.count_disturbed(levels, expected, {(0, 0)}) == 1


def test_disturbed_needs_every_cell():
    with pytest.raises(ValueError):
        pd_midaccess.count_disturbed({(0, 0): 0.7}, {(0, 0): 1, (0, 1): 0}, set())


def test_droop_takes_the_worst_access_in_either_order():
    assert pd_midaccess.worst_droop([0.76, 0.76], [0.75, 0.72]) == pytest.approx(0.04)
    assert pd_midaccess.worst_droop([0.76, 0.76], [0.72, 0.75]) == pytest.approx(0.04)
    assert pd_midaccess.worst_droop([0.70], [0.72]) == pytest.approx(-0.02)
    with pytest.raises(ValueError):
        pd_midaccess.worst_droop([0.76], [])


@pytest.mark.parametrize("value, device, gate", [(0, "XMPD1", "QB"), (1, "XMPD2", "Q")])
def test_weak_cell_shifts_the_pull_down_of_its_low_node(tmp_path, value, device, gate):
    text = pd_midaccess.weak_array(CELL, tmp_path, value).read_text()
    assert re.search(rf"^{device} \S+ {gate}_SHIFTED VSS VSS", text, re.M)
    shift = float(re.search(rf"^Vshift {gate}_SHIFTED {gate} (\S+)", text, re.M).group(1))
    assert -0.065 < shift < -0.055
    assert re.search(rf"^Xr{pd_midaccess.ROW} .* row_weak$", text, re.M)
    assert len(re.findall(r"^Xr\d+ .* row$", text, re.M)) == 15
    weak_row = re.search(r"^\.subckt row_weak .*?^\.ends row_weak", text, re.M | re.S).group(0)
    assert len(re.findall(r"bitcell_weak$", weak_row, re.M)) == 1


def test_weak_cell_needs_a_bitcell(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CELL.read_text().replace("bitcell", "bitcel"))
    with pytest.raises(ngspice.SimulationError):
        pd_midaccess.weak_array(garbled, tmp_path, 0)
