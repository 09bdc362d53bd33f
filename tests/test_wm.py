import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wm  # noqa: E402
from agola import ngspice  # noqa: E402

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
