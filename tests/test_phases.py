import pytest

from agola import ngspice, phases

ORDERED = dict(write_bst_rise=1.0, write_we1_rise=1.8, write_wl_rise=4.4, write_we2_rise=7.2, write_wl_fall=12.5,
               write_we2_fall=15.4, write_bst_fall=14.9, write_we1_fall=15.8)


def timing(scale=1.0):
    return phases.Phases(**{name: scale * value for name, value in ORDERED.items()}).check()


def write_table(path, rows):
    lines = ["# generated for a test", "corner,vdd_v,temp_c," + ",".join(phases.NAMES)]
    for corner, vdd, temp, scale in rows:
        lines.append(f"{corner},{vdd},{temp}," + ",".join(f"{scale * ORDERED[n]:g}" for n in phases.NAMES))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def table(tmp_path):
    # slower at the lower supply and at the colder end, by unequal amounts
    rows = [("ss_cold", 0.70, 0.0, 2.0), ("ss_cold", 0.80, 0.0, 1.0),
            ("ss_cold", 0.70, 85.0, 1.6), ("ss_cold", 0.80, 85.0, 0.8)]
    return phases.read_table(write_table(tmp_path / "phases.csv", rows))


def test_lookup_at_a_table_point(table):
    assert phases.lookup("ss_cold", 0.80, 0.0, table).write_wl_rise == pytest.approx(4.4)


def test_lookup_draws_straight_between_supplies_with_the_nearer_point_weighing_more(table):
    # 0.72 V is a fifth of the way from 0.70 to 0.80 V: 2.0 - 0.2 * 1.0 = 1.8 times the phases
    assert phases.lookup("ss_cold", 0.72, 0.0, table).write_wl_rise == pytest.approx(1.8 * 4.4)


def test_lookup_draws_straight_between_temperatures(table):
    # 17 C is a fifth of the way to 85 C at 0.80 V: 1.0 - 0.2 * 0.2 = 0.96
    assert phases.lookup("ss_cold", 0.80, 17.0, table).write_we2_rise == pytest.approx(0.96 * 7.2)


@pytest.mark.parametrize("corner, vdd, temp", [("ss_cold", 0.66, 0.0), ("ss_cold", 0.84, 0.0),
                                               ("ss_cold", 0.76, 100.0), ("nokit_cold", 0.76, 0.0)])
def test_lookup_outside_the_table_fails(table, corner, vdd, temp):
    with pytest.raises(ngspice.SimulationError):
        phases.lookup(corner, vdd, temp, table)


def test_phases_out_of_order_fail():
    swapped = dict(ORDERED, write_wl_fall=ORDERED["write_bst_fall"] + 1.0)
    with pytest.raises(ngspice.SimulationError):
        phases.Phases(**swapped).check()


def test_a_garbled_or_missing_table_fails(tmp_path):
    path = write_table(tmp_path / "phases.csv", [("tt", 0.76, 27.0, 1.0)])
    path.write_text(path.read_text().replace("4.4", "four"))
    with pytest.raises(ngspice.SimulationError):
        phases.read_table(path)
    with pytest.raises(ngspice.SimulationError):
        phases.read_table(tmp_path / "none.csv")


def test_committed_table_covers_the_benches_supplies_at_every_corner():
    table = phases.read_table()
    for corner in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"):
        for vdd in (0.70, 0.76, 0.84):
            for temp in (0.0, 27.0, 85.0):
                found = phases.lookup(corner, vdd, temp, table)
                # the boost leads the wordline, and the generator fires after it
                assert found.write_bst_rise < found.write_wl_rise < found.write_we2_rise


def test_deck_measures_every_phase():
    env = {"vdd": 0.76, "corner": "tt", "temp": 27.0, "header": "h.spice", "netlist": "n.spice"}
    text = phases.deck(env)
    for name in phases.NAMES:
        assert f".meas tran {name} when" in text
