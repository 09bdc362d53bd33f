import os

import pytest

from agola import macro, ngspice, pattern
from agola.stimulus import EDGE, Waves

VDD = 0.76


def clean_reads():
    return {i: [VDD * (a.data >> b & 1) for b in range(4)] for i, a in enumerate(pattern.accesses()) if not a.write}


def clean_cells():
    return {key: (VDD if value else -VDD) for key, value in pattern.final_cells().items()}


def test_pattern_covers_every_row_and_column_select():
    words = pattern.addresses()
    assert sorted(a >> 2 for a in words) == list(range(16))
    assert {a & 3 for a in words} == {0, 1, 2, 3}


def test_every_write_flips_its_cells():
    state = pattern.initial_cells()
    for access in pattern.accesses():
        if access.write:
            for bit in range(4):
                cell = pattern.cell_of(access.address, bit)
                assert state[cell] != access.data >> bit & 1
                state[cell] = access.data >> bit & 1


def test_cell_of_interleaves_bits_four_columns_apart():
    assert pattern.cell_of(0b100110, 0) == (9, 2)
    assert pattern.cell_of(0b100110, 3) == (9, 14)


def test_clean_run_has_no_fails():
    assert pattern.fails(clean_reads(), clean_cells(), VDD) == 0


def test_one_wrong_read_bit_counts_once():
    reads = clean_reads()
    index = next(iter(reads))
    reads[index][2] = VDD - reads[index][2]
    assert pattern.fails(reads, clean_cells(), VDD) == 1


def test_flipped_cell_counts_once_in_either_direction():
    cells = clean_cells()
    one = next(k for k, v in cells.items() if v > 0)
    zero = next(k for k, v in cells.items() if v < 0)
    cells[one] = -cells[one]
    assert pattern.fails(clean_reads(), cells, VDD) == 1
    cells[zero] = -cells[zero]
    assert pattern.fails(clean_reads(), cells, VDD) == 2


def test_read_threshold_is_half_the_supply():
    reads = clean_reads()
    index = next(iter(reads))
    bit = next(b for b in range(4) if reads[index][b] > 0)
    reads[index][bit] = 0.55 * VDD
    assert pattern.fails(reads, clean_cells(), VDD) == 0
    reads[index][bit] = 0.45 * VDD
    assert pattern.fails(reads, clean_cells(), VDD) == 1


def test_missing_cells_or_reads_raise():
    cells = clean_cells()
    cells.pop((3, 4))
    with pytest.raises(ValueError):
        pattern.fails(clean_reads(), cells, VDD)
    reads = clean_reads()
    reads.pop(next(iter(reads)))
    with pytest.raises(KeyError):
        pattern.fails(reads, clean_cells(), VDD)


def test_toggling_reads_are_those_after_an_inverse_word():
    reads = [i for i, a in enumerate(pattern.accesses()) if not a.write]
    toggling = pattern.toggling_reads()
    assert reads[0] not in toggling and reads[16] not in toggling
    assert len(toggling) == 30


def test_worst_access_takes_the_largest_in_either_order():
    assert pattern.worst_access({1: 3e-9, 2: 5e-9}) == 5e-9
    assert pattern.worst_access({2: 5e-9, 1: 3e-9}) == 5e-9
    with pytest.raises(ValueError):
        pattern.worst_access({})


def test_waves_edges_and_levels():
    w = Waves(0.8)
    w.set("a", 10e-9, 1)
    w.set("a", 20e-9, 1)
    w.set("a", 30e-9, 0)
    assert w.pwl("a") == f"0 0 1.0000e-08 0 {10e-9 + EDGE:.4e} 0.8 3.0000e-08 0.8 {30e-9 + EDGE:.4e} 0"
    with pytest.raises(ValueError):
        w.set("a", 25e-9, 1)


def test_clock_rises_at_start_and_falls_half_a_period_later():
    w = Waves(1.0)
    w.clock("clk", 5e-9, 2)
    assert [t for t, _ in w.points["clk"][1:]] == pytest.approx([5e-9, 36.25e-9, 67.5e-9, 98.75e-9])
    assert [v for _, v in w.points["clk"][1:]] == [1, 0, 1, 0]


def test_measures_reads_values_and_fails_on_missing_or_failed():
    log = "r1_0                =  7.600000e-01\nq_supply            =   -4.4e-12 from=  4.0e-07 to=  9.0e-07\n"
    assert ngspice.measures(log, ["r1_0", "q_supply"]) == {"r1_0": 0.76, "q_supply": -4.4e-12}
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures(log, ["r2_0"])
    failed = log + " .meas tran r1_0 find v(q0) at=1e-6 failed!\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures(failed, ["r1_0"])


def test_cell_levels_is_q_minus_qb():
    values = {name: 0.0 for name in macro.cell_names()}
    values["q3_4"], values["qb3_4"] = 0.2, 0.7
    levels = macro.cell_levels(values)
    assert levels[3, 4] == pytest.approx(-0.5)
    del values["qb0_0"]
    with pytest.raises(KeyError):
        macro.cell_levels(values)


def test_run_either_moves_on_only_after_a_stiff_stop(tmp_path, monkeypatch):
    ran = []

    def fake_run(deck, folder, name, minutes=60, macro=False, cancel=None, raw=None):
        ran.append(deck)
        if deck == "first":
            raise ngspice.SimulationError(f"{name}.sp: doAnalyses: TRAN:  Timestep too small; time = 3e-06")
        return deck

    monkeypatch.setattr(ngspice, "run", fake_run)
    assert ngspice.run_either(["first", "second"], tmp_path, "x") == "second"
    assert ran == ["first", "second"]
    ran.clear()
    assert ngspice.run_either(["first", "first", "second"], tmp_path, "w") == "second"
    assert ran == ["first", "first", "second"]

    def other(deck, folder, name, minutes=60, macro=False, cancel=None, raw=None):
        raise ngspice.SimulationError("x.sp: Error: unknown subckt")

    monkeypatch.setattr(ngspice, "run", other)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_either(["first", "second"], tmp_path, "y")
    monkeypatch.setattr(ngspice, "run", fake_run)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_either(["first"], tmp_path, "z")


def test_macro_decks_try_default_step_control_first_then_tighter():
    first, second, third = macro.decks(["* t"], 1e-6)
    assert ".options method=gear reltol=1e-3 trtol=7\n" in first
    assert ".options method=gear reltol=1e-3 trtol=1.4\n" in second
    assert ".options method=gear reltol=1e-4 trtol=7\n" in third
    assert ".tran 0.1n 1.0000e-06 0 5n uic" in first and "Vbreak" not in first


def one_read(vdd):
    """Three clock cycles with one read: RD up from 50 to 110 ns, the access edge at 72.5 ns."""
    w = Waves(vdd)
    w.clock("clk", 10e-9, 3)
    w.set("rd", 50e-9, 1)
    w.set("rd", 110e-9, 0)
    return w


def test_breakpoints_follow_each_access_edge_through_the_window():
    w = one_read(0.8)
    assert macro.rising_edges(w) == pytest.approx([10e-9, 72.5e-9, 135e-9])
    assert macro.access_edges(w) == pytest.approx([72.5e-9])
    first, second, third = macro.decks(["* t"], 1e-6, w)
    corners = first.split("pwl(")[1].split(")")[0].split()[2::2]
    times = [float(t) for t in corners]
    # 1 to 24 ns after the start, 0 to 4 ns after each change of RD and after each falling CLK
    # edge (41.25, 103.75, 166.25 ns), 0 to 24 ns after the access edge, and half-nanosecond
    # corners through its first 5 ns
    assert len(times) == 24 + 3 * 5 + 2 * 5 + 25 + 5
    assert times[0] == pytest.approx(1e-9) and times[23] == pytest.approx(24e-9)
    assert times[24] == pytest.approx(41.25e-9) and times[28] == pytest.approx(45.25e-9)
    assert times[29] == pytest.approx(50e-9) and times[33] == pytest.approx(54e-9)
    assert times[34] == pytest.approx(72.5e-9) and times[35] == pytest.approx(73e-9)
    assert times[44] == pytest.approx(77.5e-9) and times[45] == pytest.approx(78.5e-9)
    assert times[63] == pytest.approx(96.5e-9)
    assert times[64] == pytest.approx(103.75e-9) and times[68] == pytest.approx(107.75e-9)
    assert times[69] == pytest.approx(110e-9) and times[73] == pytest.approx(114e-9)
    assert times[74] == pytest.approx(166.25e-9) and times[-1] == pytest.approx(170.25e-9)
    assert times == sorted(times)
    second_times = second.split("pwl(")[1].split(")")[0].split()[2::2]
    assert len(second_times) == 36 + 37
    assert third.split("pwl(")[1].split(")")[0] == second.split("pwl(")[1].split(")")[0]


def test_input_edges_keep_every_change_and_the_falling_clock_not_the_rising():
    w = Waves(0.8)
    w.clock("clk", 10e-9, 2)
    w.set("wr", 40e-9, 1)
    w.set("a0", 20e-9, 1)
    w.set("wr", 60e-9, 0)
    w.set("a0", 40e-9, 0)
    # CLK rises at 10 and 72.5 ns and falls at 41.25 and 103.75 ns
    assert macro.falling_edges(w) == pytest.approx([41.25e-9, 103.75e-9])
    assert macro.input_edges(w) == pytest.approx([20e-9, 40e-9, 41.25e-9, 60e-9, 103.75e-9])
    assert macro.input_edges(Waves(0.8)) == []


def test_breakpoints_merge_where_windows_overlap():
    lines = macro.breakpoints([5e-9], (0.0, 20e-9))
    corners = [float(t) for t in lines[0].split("pwl(")[1].split(")")[0].split()[2::2]]
    assert len(corners) == len(set(corners)) == 25
    assert corners[-1] == pytest.approx(25e-9)


def test_level_at_takes_the_last_edge_not_after_the_time():
    w = Waves(0.8)
    w.set("wr", 20e-9, 1)
    w.set("wr", 40e-9, 0)
    assert [macro.level_at(w, "wr", t) for t in (10e-9, 20e-9, 30e-9, 45e-9)] == [0, 1, 1, 0]
    assert macro.level_at(w, "rd", 30e-9) == 0


def test_segments_split_evenly_and_refuse_a_remainder():
    assert pattern.segments(4) == [(0, 16), (16, 32), (32, 48), (48, 64)]
    with pytest.raises(ValueError):
        pattern.segments(3)


def test_a_read_segment_after_a_read_leads_in_with_that_read():
    # writes 0-15, reads 16-31, inverse writes 32-47, inverse reads 48-63
    assert [pattern.lead_in(k) for k in (0, 8, 16, 24, 32, 40, 48, 56)] == [0, 8, 16, 23, 32, 40, 48, 55]


def test_eight_segments_time_every_toggling_read_once():
    timed = [i for first, stop in pattern.segments(8) for i in pattern.timed_reads(first, stop)]
    assert timed == pattern.toggling_reads()
    assert len(timed) == 30
    # without the lead-in, the first read of a read segment could not be timed
    assert 24 in pattern.timed_reads(24, 32) and 23 not in pattern.timed_reads(24, 32)


def test_cells_before_applies_only_earlier_writes():
    assert pattern.cells_before(0) == pattern.initial_cells()
    after_one = pattern.cells_before(1)
    first = pattern.accesses()[0]
    changed = {k for k in after_one if after_one[k] != pattern.initial_cells()[k]}
    assert changed == {pattern.cell_of(first.address, b) for b in range(4)}
    assert pattern.cells_before(64) == pattern.final_cells()


def test_segment_fails_judges_its_own_reads_and_end_state():
    reads = clean_reads()
    middle = {key: (VDD if value else -VDD) for key, value in pattern.cells_before(32).items()}
    assert pattern.segment_fails(16, 32, reads, middle, VDD) == 0
    # the end state of the whole pattern is wrong after the first half: every inverse write differs
    assert pattern.segment_fails(16, 32, reads, clean_cells(), VDD) == 64
    wrong = dict(reads)
    index = 20
    wrong[index] = [VDD - level for level in reads[index]]
    assert pattern.segment_fails(16, 32, wrong, middle, VDD) == 4
    assert pattern.segment_fails(32, 48, wrong, pattern_cells_after(48), VDD) == 0


def pattern_cells_after(stop):
    return {key: (VDD if value else -VDD) for key, value in pattern.cells_before(stop).items()}


def test_accounting_reads_points_and_seconds_and_fails_without_them():
    log = ("Transient iterations = 19142\nAccepted timepoints = 4351\nRejected timepoints = 923\n"
           "Total analysis time (seconds) = 465.459\nTransient iterations for the last time point = 0\n")
    found = ngspice.accounting(log)
    assert found == {"accepted": 4351, "rejected": 923, "iterations": 19142, "seconds": pytest.approx(465.459)}
    with pytest.raises(ngspice.SimulationError):
        ngspice.accounting(log.replace("Accepted", "Taken"))


def test_slot_waits_while_every_slot_is_held(tmp_path):
    import threading
    order = []
    with ngspice.slot(1, tmp_path, poll=0.01) as first:
        waiter = threading.Thread(target=lambda: order.append(("second", ngspice.slot(1, tmp_path, poll=0.01).__enter__())))
        waiter.start()
        waiter.join(0.2)
        assert waiter.is_alive()
        order.append(("first", first))
    waiter.join(2)
    assert not waiter.is_alive()
    assert order == [("first", 0), ("second", 0)]


def test_one_slot_a_core():
    assert ngspice.macro_slots() == len(os.sched_getaffinity(0))


def test_a_short_run_takes_the_free_slot_before_a_waiting_macro_run(tmp_path):
    import threading
    import time
    order = []

    def wait(name, first):
        with ngspice.slot(1, tmp_path, poll=0.01, first=first):
            order.append(name)
            time.sleep(0.05)

    with ngspice.slot(1, tmp_path, poll=0.01):
        macro_run = threading.Thread(target=wait, args=("macro", False))
        macro_run.start()
        time.sleep(0.1)
        short_run = threading.Thread(target=wait, args=("short", True))
        short_run.start()
        time.sleep(0.1)
        assert order == []
    macro_run.join(2)
    short_run.join(2)
    assert order == ["short", "macro"]


def test_a_macro_run_takes_a_free_slot_when_no_short_run_waits(tmp_path):
    with ngspice.slot(2, tmp_path, poll=0.01):
        with ngspice.slot(2, tmp_path, poll=0.01) as second:
            assert second == 1


def test_every_setting_on_the_rail_and_the_first_alone_below_it():
    decks = ["first", "second", "third"]
    assert macro.settings_for(0.76, decks) == decks
    assert macro.settings_for(0.84, decks) == decks
    assert macro.settings_for(0.8, decks) == decks
    assert macro.settings_for(0.7, decks) == ["first"]


def test_a_set_cancel_event_ends_a_slot_wait_and_a_running_deck(tmp_path, monkeypatch):
    import threading
    cancel = threading.Event()
    cancel.set()
    with pytest.raises(ngspice.Cancelled):
        with ngspice.slot(1, tmp_path, poll=0.01, cancel=cancel):
            pass
    # a running "ngspice" that would take a minute is killed within seconds
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nsleep 60\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "SLOTS", tmp_path / "slots")
    later = threading.Event()
    threading.Timer(0.5, later.set).start()
    import time
    start = time.monotonic()
    with pytest.raises(ngspice.Cancelled):
        ngspice.run("* deck", tmp_path, "x", cancel=later)
    assert time.monotonic() - start < 10


def test_a_cancelled_run_is_not_retried_on_another_setting(tmp_path, monkeypatch):
    ran = []

    def cancelled(deck, folder, name, minutes=60, macro=False, cancel=None, raw=None):
        ran.append(deck)
        raise ngspice.Cancelled(f"{name}.sp was given up while it ran")

    monkeypatch.setattr(ngspice, "run", cancelled)
    with pytest.raises(ngspice.Cancelled):
        ngspice.run_first(["first", "second"], tmp_path, "x")
    assert ran == ["first"]


def test_half_steps_run_longer_below_the_rail_and_only_in_the_first_setting():
    def half_steps(vdd, deck_index):
        deck = macro.decks(["* t"], 1e-6, one_read(vdd))[deck_index]
        times = [float(t) for t in deck.split("pwl(")[1].split(")")[0].split()[2::2]]
        # corners that fall half-way between the nanosecond corners of the access at 72.5 ns
        return [t for t in times if 72.5e-9 < t < 96.5e-9 and abs((t - 72.5e-9) / 1e-9 % 1 - 0.5) < 1e-3]
    assert half_steps(0.76, 0) == pytest.approx([(73 + k) * 1e-9 for k in range(5)])
    assert half_steps(0.7, 0) == pytest.approx([(73 + k) * 1e-9 for k in range(12)])
    assert half_steps(0.76, 1) == [] and half_steps(0.7, 2) == []


def test_the_first_setting_keeps_its_access_window_to_36_ns_below_the_rail_only():
    def corners(vdd):
        times = macro.decks(["* t"], 1e-6, one_read(vdd))[0].split("pwl(")[1].split(")")[0].split()[2::2]
        return {round(float(t) * 1e12) for t in times}
    # the access edge is at 72.5 ns: 24 ns of window end at 96.5 ns, 36 ns at 108.5 ns
    on_rail, below = corners(0.76), corners(0.7)
    assert 96500 in on_rail and 97500 not in on_rail and 108500 not in on_rail
    assert {97500, 102500, 108500} <= below and 109500 not in below


def test_the_access_window_follows_the_write_end_on_the_rail_and_never_shrinks_elsewhere():
    def corners(vdd, end, setting=0):
        deck = macro.decks(["* t"], 1e-6, one_read(vdd), end)[setting]
        times = deck.split("pwl(")[1].split(")")[0].split()[2::2]
        return {round(float(t) * 1e12) for t in times}
    # the access edge is at 72.5 ns: a 30 ns write end closes the window at 102.5 ns, 19 ns at 91.5
    assert 102500 in corners(0.76, 30e-9) and 103500 not in corners(0.76, 30e-9)
    assert 91500 in corners(0.76, 19e-9) and 92500 not in corners(0.76, 19e-9)
    # below the rail and in the fallbacks the 36 ns window stays, or the write end where later
    assert 108500 in corners(0.7, 19e-9) and 109500 not in corners(0.7, 19e-9)
    assert 112500 in corners(0.7, 40e-9) and 113500 not in corners(0.7, 40e-9)
    assert 108500 in corners(0.76, 19e-9, setting=1)
    assert 112500 in corners(0.76, 40e-9, setting=2)
