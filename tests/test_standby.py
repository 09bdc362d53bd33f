import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import standby  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def exponential(tau=1e-6, final=0.1, step=10e-9, stop=8e-6):
    times = [k * step for k in range(int(stop / step) + 1)]
    return times, [final + 0.7 * 2.718281828459045 ** (-t / tau) for t in times]


def test_reads_wrdata_columns(tmp_path):
    path = write(tmp_path, " time i(VDD) v(VDDP)\n 0 -1e-6 0.84\n 1e-9 -2e-6 0.83\n")
    times, columns = standby.read_wave(path, ["i(VDD)", "v(VDDP)"])
    assert times == [0.0, 1e-9]
    assert columns["i(VDD)"] == [-1e-6, -2e-6]
    assert columns["v(VDDP)"] == [0.84, 0.83]


@pytest.mark.parametrize("text", [
    "",
    " time v(VDDP) i(VDD)\n 0 1 2\n 1e-9 1 2\n",
    " time i(VDD) v(VDDP)\n 0 1 2\n 1e-9 1\n",
    " time i(VDD) v(VDDP)\n 0 1 2\n 1e-9 nan? 2\n",
    " time i(VDD) v(VDDP)\n 0 1 2\n",
    " time i(VDD) v(VDDP)\n 2e-9 1 2\n 1e-9 1 2\n",
])
def test_garbled_wave_fails(tmp_path, text):
    with pytest.raises(standby.WaveError):
        standby.read_wave(write(tmp_path, text), ["i(VDD)", "v(VDDP)"])


def test_missing_wave_fails(tmp_path):
    with pytest.raises(standby.WaveError):
        standby.read_wave(tmp_path / "none.txt", ["i(VDD)", "v(VDDP)"])


def test_average_of_a_ramp_and_a_step():
    times = [0.0, 1e-6, 2e-6]
    assert standby.average(times, [0.0, 1.0, 2.0], 0.5e-6, 1.5e-6) == pytest.approx(1.0)
    assert standby.average(times, [0.0, 1.0, 2.0], 0.0, 0.5e-6) == pytest.approx(0.25)
    assert standby.average([0.0, 1e-6, 1e-6, 2e-6], [1.0, 1.0, 3.0, 3.0], 0.0, 2e-6) == pytest.approx(2.0)


def test_average_outside_the_wave_fails():
    with pytest.raises(standby.WaveError):
        standby.average([0.0, 1e-6], [1.0, 1.0], 0.0, 2e-6)
    with pytest.raises(standby.WaveError):
        standby.average([0.0, 1e-6], [1.0, 1.0], 0.5e-6, 0.5e-6)


def test_settles_where_the_exponential_slope_meets_the_bound():
    # slope 0.7/tau * exp(-t/tau) falls to 10 mV/us at t = tau * ln(70) = 4.25 us
    times, voltage = exponential()
    found = standby.settled_at(times, voltage, 0.0, 8e-6, slope=10e-3 / 1e-6, span=100e-9)
    assert found == pytest.approx(4.3e-6, abs=0.11e-6)
    quick = standby.settled_at(times, voltage, 0.0, 8e-6, slope=20e-3 / 1e-6, span=100e-9)
    assert quick == pytest.approx(3.6e-6, abs=0.11e-6)


def test_settling_takes_the_last_steep_span():
    times = [k * 10e-9 for k in range(401)]
    voltage = [0.3 + (0.2 if 2e-6 < t < 2.2e-6 else 0.0) for t in times]
    assert standby.settled_at(times, voltage, 0.0, 4e-6, span=100e-9) == pytest.approx(2.2e-6)


def test_never_settled_is_none():
    times, voltage = exponential(tau=10e-6)
    assert standby.settled_at(times, voltage, 0.0, 4e-6) is None


def test_worst_window_in_either_order():
    times = [k * 10e-9 for k in range(401)]
    early = [2.0 if t < 1e-6 else 1.0 for t in times]
    late = [1.0 if t < 3e-6 else 2.0 for t in times]
    worst, start = standby.worst_window(times, early, 0.0, 4e-6, width=1e-6)
    assert (worst, start) == pytest.approx((2.0, 0.0), abs=0.01)
    worst, start = standby.worst_window(times, late, 0.0, 4e-6, width=1e-6)
    assert (worst, start) == pytest.approx((2.0, 3e-6), abs=0.01)
    assert standby.average(times, late, 0.0, 4e-6) == pytest.approx(1.25, abs=0.01)


def test_worst_window_needs_a_whole_window():
    with pytest.raises(standby.WaveError):
        standby.worst_window([0.0, 1e-6], [1.0, 1.0], 0.0, 1e-6, width=2e-6)


def test_settling_needs_a_whole_span():
    with pytest.raises(standby.WaveError):
        standby.settled_at([0.0, 1e-6], [0.5, 0.5], 0.0, 50e-9, span=100e-9)
