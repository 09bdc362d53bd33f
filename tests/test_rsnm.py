import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rsnm  # noqa: E402
from agola import ngspice  # noqa: E402


def test_idle_load_copies_the_cell():
    netlist = ROOT / "build/xschem/bitcell.spice"
    assert netlist.is_file(), "run make netlists first"
    lines = rsnm.idle_cells(netlist)
    assert len(lines) == 6
    assert all(line.endswith(f"m={rsnm.IDLE_CELLS}") for line in lines)

    # pass gates: drain on the precharged bitline, gate on the low wordline, source on the node
    gates = [line.split() for line in lines if "MPG" in line]
    assert [words[1:4] for words in gates] == [["VDDP", "0", "IQ"], ["VDDP", "0", "IQB"]]

    # the widths are the cell's own
    cell = {line.split()[0]: line.split()[6] for line in netlist.read_text().splitlines() if line.startswith("X")}
    for line in lines:
        words = line.split()
        assert words[6] == cell[words[0].removeprefix("Xidle_")]


def test_strong_pullups_follow_into_the_load():
    lines = rsnm.idle_cells(ROOT / "tests/cases/bitcell_strong_pullup.spice")
    assert sum("w=2u" in line for line in lines) == 2


@pytest.mark.parametrize("case", ["bitcell_five_devices.spice", "bitcell_inner_node.spice", "missing.spice"])
def test_garbled_cell_raises(case):
    with pytest.raises((ngspice.SimulationError, OSError)):
        rsnm.idle_cells(ROOT / "tests/cases" / case)


def test_netlist_without_bitcell_raises(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt precharge BL BLB PRE_N VDDP\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        rsnm.idle_cells(other)
