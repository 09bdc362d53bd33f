import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pattern as bench  # noqa: E402
from agola import codes, pattern  # noqa: E402
from agola.stimulus import PERIOD  # noqa: E402

FOUND = codes.Codes(nbl=2, bst=1, count_n=40, count_p=50, ready_cycles=22)


def level(w, name, time):
    found = None
    for start, value in w.points[name]:
        if start > time:
            break
        found = value
    return found


def test_a_segment_from_the_snapshot_starts_high_and_idle_with_the_codes_set():
    sequence = pattern.accesses()[16:20]
    w, edge, first = bench.ready_waves(0.76, FOUND, sequence)
    assert first == 0
    # the snapshot is a quarter period into the READY cycle's high half
    assert w.points["clk"][0] == (0.0, 1)
    assert w.points["clk"][1] == (pytest.approx(PERIOD / 4), 0)
    assert edge(0) == pytest.approx(3 * PERIOD / 4)
    assert [level(w, name, 0.0) for name in ("rst_n", "readyi", "nbl_c0", "nbl_c1", "bst_c0", "bst_c1")] == [1, 1, 0, 1, 1, 0]
    # each read's strobe and address change at the falling edge before its own edge
    for index, access in enumerate(sequence):
        start = edge(index) - PERIOD / 2
        assert level(w, "rd", start + 1e-12) == 1 and level(w, "wr", start + 1e-12) == 0
        assert sum(level(w, f"a{bit}", start + 1e-12) << bit for bit in range(6)) == access.address
    assert level(w, "rd", edge(len(sequence)) - PERIOD / 2 + 1e-12) == 0


def test_a_segment_from_reset_latches_its_first_access_at_the_ready_edge():
    sequence = pattern.accesses()[:2]
    w, edge, first = bench.waves(0.76, FOUND, sequence)
    ready_edge = bench.timeline()[1]
    assert first == ready_edge + 1
    assert level(w, "wr", edge(ready_edge) - 1e-12) == 1
    assert level(w, "wr", edge(ready_edge - 1) - 1e-12) == 0


def test_the_reset_run_stops_in_the_high_half_of_the_ready_cycle():
    w, edge, _ = bench.waves(0.76, FOUND, [])
    stop = edge(bench.timeline()[1]) + bench.SNAPSHOT_AFTER
    assert level(w, "clk", stop) == 1 and level(w, "clk", stop + PERIOD / 4 + 1e-12) == 0
    assert level(w, "rd", stop) == 0 and level(w, "wr", stop) == 0
