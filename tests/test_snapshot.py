import struct

import pytest

from agola import snapshot


def raw_file(path, variables, points, count=None, cut=0):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(variables) if count is None else count}", f"No. Points: {len(points)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in points)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


VARIABLES = [("time", "time"), ("xdut.vdda", "voltage"), ("v(clk)", "voltage"), ("i(vdd)", "current"),
             ("xdut.xm1#body", "voltage"), ("vdd", "voltage"), ("clk_src", "voltage")]


def test_last_point_takes_the_last_row_of_voltages(tmp_path):
    path = raw_file(tmp_path / "a.raw", VARIABLES, [(0, 0.1, 0.2, -1e-3, 0.5, 0.76, 0.0),
                                                  (1e-9, 0.8, 0.0, -2e-3, 0.4, 0.76, 0.76)])
    found = snapshot.last_point(path)
    assert found == {"xdut.vdda": 0.8, "clk": 0.0, "vdd": 0.76, "clk_src": 0.76}


def test_initial_state_leaves_out_driven_and_kept_nodes(tmp_path):
    voltages = {"xdut.vdda": 0.8, "clk": 0.0, "vdd": 0.76, "clk_src": 0.76, "xdut.q": 0.3}
    lines = snapshot.initial_state(voltages, keep=lambda node: node != "xdut.q")
    assert lines == ["v(clk)=0", "v(xdut.vdda)=0.8"]


@pytest.mark.parametrize("garble", ["cut", "count", "binary"])
def test_a_garbled_raw_file_fails(tmp_path, garble):
    points = [(0, 0.1, 0.2, -1e-3, 0.5, 0.76, 0.0)]
    path = raw_file(tmp_path / "b.raw", VARIABLES, points, count=9 if garble == "count" else None,
                    cut=8 if garble == "cut" else 0)
    if garble == "binary":
        path.write_bytes(path.read_bytes().replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(ValueError):
        snapshot.last_point(path)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(OSError):
        snapshot.last_point(tmp_path / "none.raw")
