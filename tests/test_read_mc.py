import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import read_mc  # noqa: E402

VDD = 0.76


def levels():
    values = {f"out{index}": VDD * read_mc.STORED[row] for index, row in enumerate(read_mc.READS)}
    for row, value in enumerate(read_mc.STORED):
        values[f"cq{row}"], values[f"cqb{row}"] = VDD * value, VDD * (1 - value)
    return values


def test_both_values_are_read():
    assert sorted(read_mc.STORED[row] for row in read_mc.READS) == [0, 1]


def test_good_reads_have_no_fails():
    assert read_mc.count_fails(levels(), VDD) == 0


@pytest.mark.parametrize("index", [0, 1])
def test_wrong_output_counts(index):
    values = levels()
    values[f"out{index}"] = VDD - values[f"out{index}"]
    assert read_mc.count_fails(values, VDD) == 1


def test_output_is_judged_at_half_the_supply():
    values = levels()
    values["out0"] = 0.45 * VDD
    assert read_mc.count_fails(values, VDD) == 1
    values["out0"] = 0.55 * VDD
    assert read_mc.count_fails(values, VDD) == 0


def test_flipped_cell_counts():
    values = levels()
    values["cq0"], values["cqb0"] = values["cqb0"], values["cq0"]
    assert read_mc.count_fails(values, VDD) == 1
    values["cq3"], values["cqb3"] = values["cqb3"], values["cq3"]
    assert read_mc.count_fails(values, VDD) == 2


def test_missing_measure_raises():
    values = levels()
    del values["out1"]
    with pytest.raises(KeyError):
        read_mc.count_fails(values, VDD)
