import os
from pathlib import Path

import numpy as np
import pytest

from agola.snm import CurveError, butterfly, cell_butterfly

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi")

SWEEP = np.linspace(0.0, 1.0, 401)


def ramp(x, start, stop):
    """Piecewise-linear inverter on a 1 V supply: 1 below start, 0 above stop."""
    return np.clip(1.0 - (x - start) / (stop - start), 0.0, 1.0)


def sigmoid(x, centre, width, low=0.0):
    return low + (1.0 - low) / (1.0 + np.exp((x - centre) / width))


def test_matched_ramps():
    # With a + b = 1 the square [0, a] x [b, 1] fits each lobe exactly, so SNM = a.
    found = butterfly(SWEEP, ramp(SWEEP, 0.4, 0.6), SWEEP, ramp(SWEEP, 0.4, 0.6))
    assert found.snm == pytest.approx(0.400, abs=1e-3)
    assert found.upper == pytest.approx(found.lower, abs=1e-3)
    assert found.crossings == 3


def test_step_inverters_give_half_the_supply():
    found = butterfly(SWEEP, ramp(SWEEP, 0.499, 0.501), SWEEP, ramp(SWEEP, 0.499, 0.501))
    assert found.snm_mv == pytest.approx(499.0, abs=2.0)


def test_unequal_lobes_pick_the_smaller_in_both_orders():
    # Steep ramps: the Q-high lobe is [0, 0.55] x [0.45, 1], the Q-low lobe [0.65, 1] x [0, 0.35].
    strong, weak = ramp(SWEEP, 0.55, 0.65), ramp(SWEEP, 0.35, 0.45)
    one = butterfly(SWEEP, strong, SWEEP, weak)
    assert one.upper == pytest.approx(0.55, abs=2e-3)
    assert one.lower == pytest.approx(0.35, abs=2e-3)
    assert one.snm == pytest.approx(0.35, abs=2e-3)
    other = butterfly(SWEEP, weak, SWEEP, strong)
    assert other.upper == pytest.approx(0.35, abs=2e-3)
    assert other.lower == pytest.approx(0.55, abs=2e-3)
    assert other.snm == pytest.approx(0.35, abs=2e-3)


def test_scaled_supply_scales_the_margin():
    vdd = 0.76
    sweep = SWEEP * vdd
    found = butterfly(sweep, vdd * ramp(SWEEP, 0.4, 0.6), sweep, vdd * ramp(SWEEP, 0.4, 0.6))
    assert found.snm_mv == pytest.approx(0.4 * 760.0, abs=1.0)


def test_stable_point_past_the_end_of_a_sweep():
    # A sweep that stops 2 mV short of the rail leaves each stable point just past the
    # end of one curve; the lobes must still be found whole.
    sweep = np.linspace(0.0, 0.998, 400)
    found = butterfly(sweep, ramp(sweep, 0.4, 0.6), sweep, ramp(sweep, 0.4, 0.6))
    assert found.crossings == 3
    assert found.snm == pytest.approx(0.400, abs=2e-3)


def test_descending_sweep_reads_the_same():
    found = butterfly(SWEEP[::-1], ramp(SWEEP, 0.4, 0.6)[::-1], SWEEP, ramp(SWEEP, 0.4, 0.6))
    assert found.snm == pytest.approx(0.400, abs=1e-3)


def test_monostable_cell_reads_negative():
    # The QB half-cell cannot pull below 0.45 V, so only the Q-low state is left.
    strong, disturbed = sigmoid(SWEEP, 0.5, 0.08), sigmoid(SWEEP, 0.5, 0.08, low=0.45)
    found = butterfly(SWEEP, strong, SWEEP, disturbed)
    assert found.crossings == 1
    assert found.upper < 0 < found.lower
    assert found.snm < 0
    swapped = butterfly(SWEEP, disturbed, SWEEP, strong)
    assert swapped.lower < 0 < swapped.upper
    assert swapped.snm == pytest.approx(found.snm, abs=1e-6)


def test_margin_falls_through_zero_as_the_disturb_grows():
    strong = sigmoid(SWEEP, 0.5, 0.08)
    margins = [butterfly(SWEEP, strong, SWEEP, sigmoid(SWEEP, 0.5, 0.08, low=low)).snm
               for low in (0.2, 0.3, 0.35, 0.4, 0.45)]
    assert all(a > b for a, b in zip(margins, margins[1:]))
    assert margins[2] > 0 > margins[3]


def test_swapped_input_and_output_raise():
    # Passing a half-cell's output as its input gives a rising curve.
    curve = ramp(SWEEP, 0.4, 0.6)
    with pytest.raises(CurveError):
        butterfly(SWEEP, curve, curve[::-1], SWEEP[::-1])


@pytest.mark.parametrize("case", ["nan", "short", "lengths", "unsorted", "rising", "noisy", "text", "empty"])
def test_garbled_input_raises(case):
    good = ramp(SWEEP, 0.4, 0.6)
    q_in, q_out = SWEEP.copy(), good.copy()
    if case == "nan":
        q_out[100] = np.nan
    elif case == "short":
        q_in, q_out = SWEEP[::50], good[::50]
    elif case == "lengths":
        q_out = q_out[:-1]
    elif case == "unsorted":
        q_in[[10, 20]] = q_in[[20, 10]]
    elif case == "rising":
        q_out = 1.0 - good
    elif case == "noisy":
        q_out = good + 0.05 * np.sin(np.arange(len(good)))
    elif case == "text":
        q_out = ["0.5"] * 3 + ["x"] * (len(good) - 3)
    elif case == "empty":
        q_in, q_out = [], []
    with pytest.raises(CurveError):
        butterfly(q_in, q_out, SWEEP, good)


def test_curves_that_never_meet_raise():
    # Two half-cells stuck high never cross: no butterfly.
    high = 0.6 + 0.4 * ramp(SWEEP, 0.4, 0.6)
    with pytest.raises(CurveError):
        butterfly(SWEEP, high, SWEEP, high)


@pytest.fixture
def fs_hot(tmp_path, monkeypatch):
    """fs, 85 C, with the kit's models read as signoff reads them."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / 'ngspice/osdi' / name}" for name in OSDI]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(f"* fs_hot\n.lib {kit}/ngspice/models/cornerMOSlv.lib mos_fs\n"
                      ".option reltol=1e-4\n.temp 85\n.param vdd=0.76\n")
    netlist = ROOT / "build/xschem/bitcell.spice"
    assert netlist.is_file(), "run make netlists first"
    return {"header": header, "netlist": netlist, "dir": tmp_path}


def test_bitcell_read_margin(fs_hot):
    # the bit cell's own figures at fs, 85 C, 0.76 V: 142.6 mV on VDD, 196.1 mV with +90 mV
    plain = cell_butterfly(fs_hot, "plain", wl=0.76, bl=0.76, blb=0.76, vdda=0.76)
    boosted = cell_butterfly(fs_hot, "boosted", wl=0.76, bl=0.76, blb=0.76, vdda=0.85)
    assert plain.snm_mv == pytest.approx(142.6, abs=3.0)
    assert boosted.snm_mv == pytest.approx(196.1, abs=3.0)
    assert plain.crossings == boosted.crossings == 3


def test_hold_margin_beats_read_margin(fs_hot):
    hold = cell_butterfly(fs_hot, "hold", wl=0.0, bl=0.76, blb=0.76, vdda=0.76)
    read = cell_butterfly(fs_hot, "read", wl=0.76, bl=0.76, blb=0.76, vdda=0.76)
    assert hold.snm > read.snm + 0.1
