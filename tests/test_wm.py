import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wm  # noqa: E402
from agola import ngspice  # noqa: E402
from model.margins import CornerModel, ModelError  # noqa: E402

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi")


@pytest.fixture
def sf_cold(tmp_path, monkeypatch):
    """The sf_cold corner at 0.76 V, 0 C, with the kit's models read as signoff reads them."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / 'ngspice/osdi' / name}" for name in OSDI]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(f"* sf_cold\n.lib {kit}/ngspice/models/cornerMOSlv.lib mos_sf\n"
                      ".option reltol=1e-4\n.temp 0\n.param vdd=0.76\n")
    return {"header": header, "dir": tmp_path, "vdd": 0.76}


def test_bitcell_margin(sf_cold):
    # the bit cell's own figure at sf, 0 C, 0.76 V without NBL is 94 mV
    env = dict(sf_cold, netlist=ROOT / "build/xschem/bitcell.spice")
    assert env["netlist"].is_file(), "run make netlists first"
    margin = wm.write_margin(env, 0.0, False, "nominal")
    assert margin == pytest.approx(0.0936, abs=0.005)
    assert wm.write_margin(env, -0.12, False, "nbl120") > margin + 0.08


def test_boosted_array_supply_narrows_the_margin(sf_cold):
    # VDDA 80 mV above VDD at sf, 0 C, 0.76 V: the pull-up wins back 46 mV of the 94, alike
    # in both directions
    env = dict(sf_cold, netlist=ROOT / "build/xschem/bitcell.spice")
    for write_one in (False, True):
        margin = wm.write_margin(env, 0.0, write_one, f"boost{int(write_one)}", vdda=0.84)
        assert margin == pytest.approx(0.0476, abs=0.005)


def test_strong_pullup_reads_negative(sf_cold):
    env = dict(sf_cold, netlist=ROOT / "tests/cases/bitcell_strong_pullup.spice")
    for write_one in (False, True):
        assert wm.write_margin(env, 0.0, write_one, f"strong{int(write_one)}") < -0.02


def test_cell_that_never_flips_fails(sf_cold):
    env = dict(sf_cold, netlist=ROOT / "tests/cases/bitcell_unwritable.spice")
    with pytest.raises(ngspice.SimulationError):
        wm.write_margin(env, 0.0, False, "never")


def test_bitcell_leakage(sf_cold):
    # one holding cell at sf, 0 C, 0.76 V, bitlines precharged: 3.05 pA
    env = dict(sf_cold, netlist=ROOT / "build/xschem/bitcell.spice")
    assert wm.leakage(env) == pytest.approx(3.05e-12, rel=0.2)


def test_cell_that_cannot_hold_fails_the_leakage(sf_cold):
    env = dict(sf_cold, netlist=ROOT / "tests/cases/bitcell_no_q_pullup.spice")
    with pytest.raises(ngspice.SimulationError):
        wm.leakage(env)


# margin model beside the sample

def model_file(folder, name, wm0, boost=0.0):
    """A model whose mean write margin is wm0 + 1 V/V dV - NBL level - boost level."""
    kinds = ("wm", "rsnm", "hsnm")
    model = CornerModel("sf_cold", 0.0, {"wm": [wm0, 1.0, 0.0, 1.0, -1.0], "rsnm": [0.2, 1.0, 0.0, 1.0],
                                         "hsnm": [0.3, 1.0, 0.0, -1.0]},
                        {k: 0.0 for k in kinds}, (0.7, 0.8), {k: [0.01, 0.01] for k in kinds},
                        [0.7, 0.9], [[-0.05 * code] * 2 for code in range(4)],
                        [[boost * code] * 2 for code in range(4)])
    (folder / name).write_text(model.check().to_json())


def test_model_margin_is_drawn_between_its_temperatures(tmp_path):
    model_file(tmp_path, "sf_cold_0C.json", 0.100)
    model_file(tmp_path, "sf_cold_85C.json", 0.140)
    at = dict(vdd=0.76, nbl_code=2, bst_code=0, folder=tmp_path)
    assert wm.model_write_margin("sf_cold", 0, **at) == pytest.approx(0.200)
    assert wm.model_write_margin("sf_cold", 85, **at) == pytest.approx(0.240)
    assert wm.model_write_margin("sf_cold", 21.25, **at) == pytest.approx(0.210)
    assert wm.model_write_margin("sf_cold", 125, **at) == pytest.approx(0.240)


def test_model_margin_hotter_file_lower(tmp_path):
    model_file(tmp_path, "sf_cold_0C.json", 0.140)
    model_file(tmp_path, "sf_cold_85C.json", 0.100)
    assert wm.model_write_margin("sf_cold", 21.25, 0.76, 0, 0, tmp_path) == pytest.approx(0.130)


def test_model_margin_reads_the_codes_and_supply(tmp_path):
    for name in ("sf_cold_0C.json", "sf_cold_85C.json"):
        model_file(tmp_path, name, 0.100, boost=0.02)
    assert wm.model_write_margin("sf_cold", 0, 0.80, 1, 3, tmp_path) == pytest.approx(0.100 + 0.04 + 0.05 - 0.06)


def test_missing_model_file_raises(tmp_path):
    model_file(tmp_path, "sf_cold_0C.json", 0.100)
    with pytest.raises(OSError):
        wm.model_write_margin("sf_cold", 0, 0.76, 0, 0, tmp_path)


@pytest.mark.parametrize("text", ['{"corner": "sf_cold", "temp": 85}', '{"corner": "sf_cold", "te'])
def test_garbled_model_file_raises(tmp_path, text):
    model_file(tmp_path, "sf_cold_0C.json", 0.100)
    (tmp_path / "sf_cold_85C.json").write_text(text)
    with pytest.raises(ModelError):
        wm.model_write_margin("sf_cold", 0, 0.76, 0, 0, tmp_path)
