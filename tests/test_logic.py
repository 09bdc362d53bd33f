import pytest

from agola import logic
from agola.logic import BenchError


# figures of several runs added up

def test_total_sums_and_keeps_each_run():
    runs = {"generated_table": {"failures": 0, "reset_unknowns": 1},
            "fixed_table": {"failures": 142, "reset_unknowns": 2}}
    assert logic.total(runs) == {
        "failures": 142, "reset_unknowns": 3,
        "failures_generated_table": 0, "reset_unknowns_generated_table": 1,
        "failures_fixed_table": 142, "reset_unknowns_fixed_table": 2,
    }


def test_total_of_a_run_without_a_figure_fails():
    runs = {"generated_table": {"failures": 0, "reset_unknowns": 0}, "fixed_table": {"failures": 0}}
    with pytest.raises(BenchError, match="fixed_table gave no reset_unknowns"):
        logic.total(runs)


def test_total_of_no_run_fails():
    with pytest.raises(BenchError, match="no run"):
        logic.total({})


# the RTL against both tables, in Icarus

def test_both_tables_are_run(tmp_path):
    figures, logs = logic.simulate_tables(tmp_path, [logic.RTL], "logic")
    assert set(logs) == {"generated_table", "fixed_table"}
    assert figures["failures"] == figures["failures_generated_table"] + figures["failures_fixed_table"]
    assert (tmp_path / "logic_fixed_table.log").is_file()


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="fixed_table: missing"):
        logic.simulate_tables(tmp_path, [logic.RTL], "logic", tables={"fixed_table": tmp_path / "none.txt"})


def test_table_with_a_hole_fails_checks(tmp_path):
    # The last grid line left out: the model and the DUT would read the same unknown codes.
    lines = logic.FIXED_TABLE.read_text().splitlines()
    table = tmp_path / "holed.txt"
    table.write_text("\n".join(line for line in lines if not line.startswith("@1C")) + "\n")
    figures, _ = logic.simulate(tmp_path, [logic.RTL], "holed", table=table)
    assert figures["failures"] >= 5
