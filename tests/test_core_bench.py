import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import core  # noqa: E402
from agola import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_step1_from_log():
    # schematic writedriver, ss_cold, D = 0: WE1 at 1.526 ns, bitline at 10% at 2.921 ns
    found = ngspice.measures((CASES / "core_write_d0.log").read_text(), ["twe1", "tlow"])
    assert core.step1_ns(found) == pytest.approx(1.395, abs=0.002)


def test_step1_refuses_a_fall_before_we1():
    with pytest.raises(ngspice.SimulationError):
        core.step1_ns({"twe1": 2.9e-9, "tlow": 1.5e-9})


def test_step1_missing_fall_fails():
    text = (CASES / "core_write_no_fall.log").read_text()
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures(text, ["twe1", "tlow"])


def test_depth_sign_and_unit():
    assert core.depth_mv({"fired": -0.1879}) == pytest.approx(187.9)
    assert core.depth_mv({"fired": 0.0302}) == pytest.approx(-30.2)


def test_step_sign_and_unit():
    assert core.step_mv({"vdda_low": 0.8789}, 0.76) == pytest.approx(118.9)
    assert core.step_mv({"vdda_low": 0.7313}, 0.76) == pytest.approx(-28.7)
