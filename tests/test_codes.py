import math
import re

import pytest

from agola import codes
from agola.codes import CodesError

CASES = codes.ROOT / "tests" / "cases"
FIXED = CASES / "code_table_fixed.txt"


@pytest.fixture(scope="module")
def table():
    return codes.read_table(FIXED)


# counts from ring frequencies

def test_count_is_edges_in_the_window():
    assert codes.count_from_frequency(60e6) == 61
    assert codes.count_from_frequency(59.99e6) == 60
    assert codes.count_from_frequency(30e6) == 31
    assert codes.count_from_frequency(120e6) == 121


def test_count_saturates_instead_of_wrapping():
    assert codes.count_from_frequency(125.9e6) == 126
    assert codes.count_from_frequency(126e6) == 127
    assert codes.count_from_frequency(200e6) == 127
    assert codes.count_from_frequency(1e12) == 127


@pytest.mark.parametrize("frequency", [0, -50e6, math.nan, math.inf, None, "60e6"])
def test_count_rejects_a_frequency_that_is_no_number(frequency):
    with pytest.raises(CodesError):
        codes.count_from_frequency(frequency)


# table contents

def test_table_holds_the_edges_it_documents(table):
    assert table.skew_edges == (111, 116, 131, 139)
    assert table.speed_edges == (99, 106, 140, 146)
    assert len(table.grid) == 25


def test_locked_corners_get_their_class_codes(table):
    # counts of the tt, ss_cold, ff_hot, sf_cold and fs_hot ring runs
    assert table.lookup(60, 61) == (1, 1)
    assert table.lookup(35, 37) == (2, 0)
    assert table.lookup(85, 91) == (0, 2)
    assert table.lookup(49, 59) == (3, 0)
    assert table.lookup(55, 48) == (0, 3)


def test_order_of_the_counts_matters(table):
    assert table.lookup(49, 59) == (3, 0)
    assert table.lookup(59, 49) == (0, 3)
    assert table.lookup(56, 61) == (1, 1)
    assert table.lookup(61, 56) == (0, 3)


@pytest.mark.parametrize("edge, below, above", [
    (111, (3, 0), (3, 1)),
    (116, (3, 1), (1, 1)),
    (131, (1, 1), (1, 3)),
    (139, (1, 3), (0, 3)),
])
def test_each_skew_edge_from_both_sides(table, edge, below, above):
    # count_p = 64 puts the edge at count_n = edge / 2, inside the 106-139 speed bin
    count_p = 64
    count_n = math.ceil(edge * count_p / 128)
    assert 128 * count_n >= edge * count_p > 128 * (count_n - 1)
    assert table.lookup(count_n, count_p) == above
    assert table.lookup(count_n - 1, count_p) == below


@pytest.mark.parametrize("edge, below, above", [
    (99, (2, 0), (2, 1)),
    (106, (2, 1), (1, 1)),
    (140, (1, 1), (1, 2)),
    (146, (1, 2), (0, 2)),
])
def test_each_speed_edge_from_both_sides(table, edge, below, above):
    # equal counts sit in the balanced skew bin
    half = edge // 2
    low, high = (half - 1, half) if edge % 2 == 0 else (half, half)
    assert low + high == edge - 1
    assert table.lookup(low, high) == below
    assert table.lookup(half, edge - half) == above


@pytest.mark.parametrize("count_n, count_p", [(-1, 50), (50, 128), (50.0, 50), (None, 50)])
def test_lookup_rejects_counts_outside_the_counter(table, count_n, count_p):
    with pytest.raises(CodesError):
        table.lookup(count_n, count_p)


# garbled tables

def _variant(tmp_path, old, new, count=1):
    text = FIXED.read_text()
    assert old in text
    path = tmp_path / "table.txt"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("@1C                   03    03      03       03       03", "@1C 03 03 03 03"),
    ("@04 63 6A 8C 92", "@04 63 6A 8C 9G"),
    ("@04 63 6A 8C 92", "@04 63 6A 92 8C"),
    ("@00 6F 74 83 8B", "@00 6F 74 83 8B 63"),
    ("@08                   30", "@08                   34"),
    ("@08                   30", "@08                   130"),
])
def test_garbled_table_raises(tmp_path, old, new):
    with pytest.raises(CodesError):
        codes.read_table(_variant(tmp_path, old, new))


def test_missing_table_raises(tmp_path):
    with pytest.raises(CodesError):
        codes.read_table(tmp_path / "none.txt")


def test_block_comments_are_skipped(tmp_path):
    path = _variant(tmp_path, "@04 63 6A 8C 92", "/* 11 22 */ @04 63 6A 8C 92")
    assert codes.read_table(path) == codes.read_table(FIXED)


# ngspice output

def test_measures_of_a_ring_run():
    spans = codes.parse_measures((CASES / "codes_rings_tt.log").read_text())
    assert spans["span_n"] == pytest.approx(50.23e-9, rel=1e-3)
    assert spans["span_p"] == pytest.approx(49.84e-9, rel=1e-3)
    periods = codes.LAST_RISE - codes.FIRST_RISE
    assert codes.count_from_frequency(periods / spans["span_n"]) == 60
    assert codes.count_from_frequency(periods / spans["span_p"]) == 61


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"^span_p.*$", "", text, flags=re.M),
    lambda text: re.sub(r"^span_n\s*=\s*\S+", "span_n              =  failed", text, flags=re.M),
    lambda text: text + "span_n = 7e-8\n",
    lambda text: text + "doAnalyses: TRAN:  Timestep too small; trouble with node xmon.n3\n",
    lambda text: text + "Error: measure  span_p  :failed!\n",
    lambda text: re.sub(r"^span_p\s*=\s*\S+", "span_p = -6.6e-08", text, flags=re.M),
    lambda text: "",
])
def test_broken_run_raises(edit):
    text = (CASES / "codes_rings_tt.log").read_text()
    with pytest.raises(CodesError):
        codes.parse_measures(edit(text))


def test_a_run_too_short_for_the_rings_asks_for_a_longer_one():
    # a 60 ns run at tt: the rings rise only four times, so both spans are out of interval
    short = (CASES / "codes_rings_short.log").read_text()
    assert codes.rings_too_slow(short)
    assert not codes.rings_too_slow((CASES / "codes_rings_tt.log").read_text())


@pytest.mark.parametrize("extra", [
    "doAnalyses: TRAN:  Timestep too small; trouble with node xmon.n3\n",
    "Error: unknown subckt: monitor\n",
])
def test_a_broken_short_run_is_no_reason_to_run_longer(extra):
    short = (CASES / "codes_rings_short.log").read_text()
    assert not codes.rings_too_slow(short + extra)


def test_emulate_without_bench_environment_raises(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(CodesError):
        codes.emulate(tmp_path)


def test_emulate_with_a_missing_netlist_raises(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(CodesError):
        codes.emulate(tmp_path)


# calibration elsewhere

def test_calibration_header_sets_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* sf_cold\n.lib models.lib mos_sf\n.temp 0\n.param vdd=0.76\n")
    path, vdd = codes.calibration_header(header, "0.84,85", tmp_path)
    text = codes.Path(path).read_text()
    assert vdd == 0.84
    assert ".temp 85\n" in text and ".param vdd=0.84\n" in text and "mos_sf" in text


@pytest.mark.parametrize("value", ["0.84", "0.84;85", "hot,85"])
def test_calibration_header_refuses_a_garbled_setting(tmp_path, value):
    header = tmp_path / "header.spice"
    header.write_text(".temp 0\n.param vdd=0.76\n")
    with pytest.raises(CodesError):
        codes.calibration_header(header, value, tmp_path)


def test_calibration_header_refuses_a_header_without_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.76\n")
    with pytest.raises(CodesError):
        codes.calibration_header(header, "0.84,85", tmp_path)
