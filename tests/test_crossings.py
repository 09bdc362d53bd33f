import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import record  # noqa: E402


def make_run(tmp_path, samples):
    spec = tmp_path / "spec"
    (spec).mkdir()
    (spec / "table.md").write_text("| Row | Limit |\n|---|---|\n| hold | at least 60 |\n")
    for corner, index, text in samples:
        folder = spec / "hsnm" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_sample_figures_are_summarised_per_corner(tmp_path):
    run = make_run(tmp_path, [("ss_hot", 1, "snm_mv = 300\n"), ("ss_hot", 2, "snm_mv = 310\n"),
                              ("ff_hot_wcs", 1, "snm_mv = 200\n"), ("ff_hot_wcs", 2, "snm_mv = 100\n")])
    text = record.record(run, "2026-01-01")
    assert "| hsnm | ss_hot | snm_mv | 2 | 0 | 305.0 | 7.1 | 283.8 | 300.0 |" in text
    # least taken in either order of the samples
    assert "| hsnm | ff_hot_wcs | snm_mv | 2 | 0 | 150.0 | 70.7 | -62.1 | 100.0 |" in text
    assert "| hold | at least 60 |" in text


def test_a_sample_with_no_figure_is_counted_missing(tmp_path):
    run = make_run(tmp_path, [("ss_hot", 1, "snm_mv = 300\n"), ("ss_hot", 2, "Traceback: killed\n")])
    assert "| hsnm | ss_hot | snm_mv | 1 | 1 | 300.0 | 0.0 | 300.0 | 300.0 |" in record.record(run, "x")


def test_a_run_without_its_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        record.record(tmp_path, "x")
