import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import counters  # noqa: E402
from agola import gates  # noqa: E402
from agola.gates import GatesError  # noqa: E402

CASES = ROOT / "tests" / "cases"
TINY = (CASES / "gates_tiny.v").read_text()


@pytest.fixture(scope="module")
def kit():
    return gates.kit_views()


def body(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


# converter

def test_tiny_netlist_gives_known_subcircuit(kit):
    pins, directions = kit
    text = gates.to_spice(gates.parse_verilog(TINY), pins, directions)
    assert body(text) == body((CASES / "gates_tiny.spice").read_text())


def test_pin_order_comes_from_the_cell_file(kit):
    pins, directions = kit
    swapped = dict(pins, sg13g2_nand2_1=["VDD", "B", "A", "Y", "VSS"])
    text = gates.to_spice(gates.parse_verilog(TINY), swapped, directions)
    assert "X_10_ VDD r1 a _01_ VSS sg13g2_nand2_1" in text


def test_kit_pin_order_read_from_subckt_lines():
    text = ".subckt sg13g2_a21o_1 X A1 A2\n+ B1 VDD VSS\nXN0 a b c d sg13_lv_nmos w=1u\n.ends\n"
    assert gates.cell_pins(text) == {"sg13g2_a21o_1": ["X", "A1", "A2", "B1", "VDD", "VSS"]}


def test_cone_keeps_the_registers_and_what_feeds_them(kit):
    pins, directions = kit
    netlist = gates.parse_verilog(TINY)
    keep = gates.cone(netlist, directions, ["r"])
    assert keep == {"_10_", "_11_", "_12_", "_13_"}
    text = gates.to_spice(netlist, pins, directions, "tiny_r", keep)
    assert body(text) == body((CASES / "gates_tiny_cone.spice").read_text())
    assert gates.clock_nets(netlist, directions, "r") == {"clk"}


def test_second_output_on_a_net_gets_a_buffer(kit):
    pins, directions = kit
    text = TINY.replace("output y;", "output y;\n  output z;\n  wire z;").replace(
        "module tiny(clk, rst_n, a, b, y, q);", "module tiny(clk, rst_n, a, b, y, z, q);")
    text = text.replace("endmodule", "  assign z = y;\nendmodule")
    spice = gates.to_spice(gates.parse_verilog(text), pins, directions)
    assert "Xport_z z y VDD VSS sg13g2_buf_1" in spice


@pytest.mark.parametrize("change, message", [
    (("sg13g2_inv_1 _14_", "sg13g2_inv_9 _14_"), "unknown cell"),
    (("    .A(b),\n    .Y(y)", "    .Y(y)"), "unconnected"),
    (("    .A(b),", "    .A(),"), "unconnected"),
    (("    .A(b),\n    .Y(y)", "    .A(b),\n    .Z(y)"), "no pin"),
    (("    .D(_03_),", "    .D(_04_),"), "undeclared"),
    (("  assign _03_ = \\r[0] ;\n", ""), "no driver"),
    (("    .Y(_01_)\n", "    .Y(_02_)\n"), "two drivers"),
    (("  assign q[0] = 1'b0;", "  assign q[0] = 1'bx;"), "undefined"),
    (("    .RESET_B(rst_n)\n  );", "    .RESET_B(rst_n)\n  )"), "expected"),
    (("endmodule", ""), "ends too early"),
    (("  wire _01_;", "  wire _01_ @;"), "cannot read"),
    ((".B(\\r[1] ),", ".B(q),"), "bus q used as one bit"),
])
def test_garbled_netlist_fails(kit, change, message):
    pins, directions = kit
    old, new = change
    assert old in TINY
    with pytest.raises(GatesError, match=message):
        gates.to_spice(gates.parse_verilog(TINY.replace(old, new, 1)), pins, directions)


@pytest.mark.parametrize("old, new", [
    ("  assign q[0] = 1'b0;", "  wire [1:0] k;\n  assign k = { q[1], 1'b0 };\n  assign q[0] = k[0];"),
    ("  assign q[0] = 1'b0;", "  wire [3:0] k;\n  assign k[1:0] = 2'b10;\n  assign q[0] = k[0];"),
])
def test_bus_assigns_split_into_bits(kit, old, new):
    # a concatenation and a part-select with a sized constant, each leaving q[0] at 0
    pins, directions = kit
    text = gates.to_spice(gates.parse_verilog(TINY.replace(old, new)), pins, directions)
    assert body(text) == body((CASES / "gates_tiny.spice").read_text())


@pytest.mark.parametrize("new, message", [
    ("  assign q = 1'b0;", "1 bits to 2"),
    ("  assign q = 3'b101;", "3 bits to 2"),
    ("  assign q[1:0] = 2'b100;", "wider than its size"),
    ("  assign q[2:0] = 3'b000;", "outside its declaration"),
])
def test_bus_assign_of_the_wrong_width_fails(kit, new, message):
    pins, directions = kit
    with pytest.raises(GatesError, match=message):
        gates.parse_verilog(TINY.replace("  assign q[0] = 1'b0;", new))


def test_cell_missing_from_the_spice_fails(kit):
    pins, directions = kit
    short = {cell: order for cell, order in pins.items() if cell != "sg13g2_inv_1"}
    with pytest.raises(GatesError, match="not in the kit"):
        gates.to_spice(gates.parse_verilog(TINY), short, directions)


def test_empty_cell_file_fails():
    with pytest.raises(GatesError):
        gates.cell_pins("* no cells\n")


# counter bench arithmetic

def test_missed_edges_both_orders():
    assert counters.missed_edges(11, 11, 9, 9) == 0
    assert counters.missed_edges(12, 11, 9, 9) == 1
    assert counters.missed_edges(11, 12, 9, 9) == 1
    assert counters.missed_edges(11, 9, 7, 9) == 4
    assert counters.missed_edges(9, 11, 9, 7) == 4


def test_a_ring_that_does_not_run_fails():
    assert counters.check_running(7, "count_n") == 7
    with pytest.raises(counters.CountersError):
        counters.check_running(0, "count_n")
    with pytest.raises(counters.CountersError):
        counters.check_running(3, "count_p")


def test_window_from_the_row():
    assert counters.window_length(None) == counters.WINDOW == pytest.approx(200e-9)
    # the whole calibration window, 16 cycles of the 16 MHz CLK
    assert counters.WHOLE_WINDOW == pytest.approx(1e-6)
    assert counters.window_length("1000.0") == pytest.approx(1e-6)
    assert counters.window_length("400") == pytest.approx(400e-9)
    for text in ("", "1 us", "0", "-200", "1062.5"):
        with pytest.raises(counters.CountersError, match="window_ns"):
            counters.window_length(text)


def test_deck_runs_the_window():
    env = {"vdd": 0.84, "corner": "ff_hot", "header": "header.spice", "netlist": "cells.spice"}
    clocks = {"count_n": "ro_n", "count_p": "ro_p"}
    text, _ = counters.deck(env, "cells.spice", "logic.spice", ["clk", "rst_n", "ro_n", "ro_p"], clocks, 1e-6)
    assert "1.0250e-06 0.84 1.0251e-06 0)" in text  # RO_EN falls 1 us after it rose at 25 ns
    assert "find v(xlogic.count_n6) at=1.0700e-06" in text
    assert "tran 0.1n 1.0710e-06" in text


def test_register_value_from_levels():
    vdd = 0.76
    assert counters.register_value([vdd, vdd, 0, vdd, 0, 0, 0], vdd) == 11
    assert counters.register_value([0, 0, 0, 0, 0, 0, vdd], vdd) == 64
    with pytest.raises(counters.CountersError, match="bit 2"):
        counters.register_value([vdd, vdd, 0.4, 0, 0, 0, 0], vdd)


def test_rising_edges_from_saved_waves():
    times, waves = counters.read_waves(CASES / "counters_clocks.txt", ["v(ro_n)", "v(ro_p)"])
    assert len(times) == 9
    assert counters.rising_edges(times, waves["v(ro_n)"], 0.38) == 2
    assert counters.rising_edges(times, waves["v(ro_p)"], 0.38) == 2
    assert counters.rising_edges(times, waves["v(ro_p)"], 0.45) == 2
    assert counters.rising_edges(times, [0.76 - v for v in waves["v(ro_n)"]], 0.38) == 3


def test_waves_of_other_nodes_fail(tmp_path):
    with pytest.raises(counters.CountersError, match="holds"):
        counters.read_waves(CASES / "counters_clocks.txt", ["v(ro_p)", "v(ro_n)"])
    garbled = tmp_path / "clocks.txt"
    garbled.write_text(" time v(ro_n) v(ro_p)\n 0 0.1 0.2\n 1e-9 0.3\n")
    with pytest.raises(counters.CountersError, match="columns"):
        counters.read_waves(garbled, ["v(ro_n)", "v(ro_p)"])
    with pytest.raises(counters.CountersError, match="no waveform"):
        counters.read_waves(tmp_path / "missing.txt", ["v(ro_n)", "v(ro_p)"])


def test_edges_need_rising_times():
    with pytest.raises(counters.CountersError):
        counters.rising_edges([0, 1e-9, 1e-9], [0, 0.7, 0], 0.38)
    with pytest.raises(counters.CountersError):
        counters.rising_edges([0], [0], 0.38)


def test_synthesis_of_the_tree(tmp_path, kit):
    pins, directions = kit
    netlist = gates.synthesise(tmp_path)
    cells, flops = gates.count_cells(netlist, directions)
    # 41 with a table that uses every code bit; a code bit that the table holds constant folds
    # its flop away (38 with NBL code 2 everywhere)
    assert 36 <= flops <= 41
    assert 100 < cells < 1200
    keep = gates.cone(netlist, directions, ["count_n", "count_p"])
    kept = [i for i in netlist.instances if i.name in keep]
    outputs = {net for i in kept for pin, net in i.pins.items() if directions[i.cell][pin] == "output"}
    assert {f"count_{side}[{bit}]" for side in "np" for bit in range(7)} <= outputs
    assert gates.count_cells(netlist, directions, keep)[1] == 16
    assert gates.clock_nets(netlist, directions, "count_n") == {"ro_n"}
    text = gates.to_spice(netlist, pins, directions)
    assert text.splitlines()[0] == (".subckt agola_startup clk rst_n ro_n ro_p ro_en nbl_code1 nbl_code0 "
                                    "bst_code1 bst_code0 ready VDD VSS")


def test_tiny_counts(kit):
    _, directions = kit
    assert gates.count_cells(gates.parse_verilog(TINY), directions) == (6, 2)
