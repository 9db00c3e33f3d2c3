# ==========================================================================
# test_measure.py  known-answer tests of dorms.measure
# ==========================================================================

import math
import shutil
import subprocess

import numpy as np
import pytest

from dorms import measure

FREQUENCY = 10e6
PERIOD = 1.0 / FREQUENCY
START = 0.37 * PERIOD


def uniform_time(periods=5.6, per_period=400):
    return np.linspace(0.0, periods * PERIOD, int(periods * per_period) + 1)


def uneven_time(periods=5.6):
    # dense in the first half of each period, sparse in the second
    dense = np.linspace(0.0, 0.5, 300, endpoint=False)
    sparse = np.linspace(0.5, 1.0, 40, endpoint=False)
    phase = np.concatenate((dense, sparse))
    cycles = np.arange(math.ceil(periods))[:, None]
    time = ((cycles + phase).ravel() + 0.2) * PERIOD
    return np.concatenate(([0.0], time[time <= periods * PERIOD]))


def sine(time, amplitude, offset=0.0):
    return offset + amplitude * np.sin(2 * math.pi * FREQUENCY * time)


def write_table(path, time, *signals):
    with open(path, "w") as handle:
        for index, instant in enumerate(time):
            pairs = [f" {instant:.8e}  {signal[index]:.8e}"
                     for signal in signals]
            handle.write("".join(pairs) + " \n")
    return path


# --------------------------------------------------------------------------
# Periodic figures
# --------------------------------------------------------------------------


def test_sine_rms_and_mean():
    time = uniform_time()
    assert measure.rms(time, sine(time, 0.3), FREQUENCY, START) == \
        pytest.approx(0.3 / math.sqrt(2), rel=1e-3)
    assert abs(measure.mean(time, sine(time, 0.3), FREQUENCY, START)) < 1e-4
    assert measure.mean(time, sine(time, 0.2, 0.5), FREQUENCY, START) == \
        pytest.approx(0.5, rel=1e-3)


def test_square_rms():
    time = uniform_time(per_period=4000)
    square = np.where((time * FREQUENCY + 0.1) % 1 < 0.5, 0.25, -0.25)
    assert measure.rms(time, square, FREQUENCY, START) == \
        pytest.approx(0.25, rel=1e-3)


def test_ripple():
    time = uniform_time()
    wave = sine(time, 0.02, 1.0)
    assert measure.ripple_pct(time, wave, FREQUENCY, START) == \
        pytest.approx(4.0, rel=0.01)
    with pytest.raises(ValueError):
        measure.ripple_pct(time, -wave, FREQUENCY, START)


def test_uneven_steps_agree():
    time = uneven_time()
    steps = np.diff(time)
    assert steps.max() > 5 * steps.min()
    wave = sine(time, 0.3)
    assert measure.rms(time, wave, FREQUENCY, START) == \
        pytest.approx(0.3 / math.sqrt(2), rel=1e-3)
    assert abs(measure.mean(time, wave, FREQUENCY, START)) < 1e-4
    assert measure.ripple_pct(time, sine(time, 0.02, 1.0), FREQUENCY,
                              START) == pytest.approx(4.0, rel=0.01)


def test_whole_periods_grid():
    time = uniform_time(periods=3.5)
    grid, _ = measure.whole_periods(time, sine(time, 1.0), FREQUENCY, START)
    assert grid[0] == START
    assert len(grid) % 3 == 0 and len(grid) // 3 >= 64
    assert grid[-1] < START + 3 * PERIOD <= time[-1]


# --------------------------------------------------------------------------
# Conformance and gain
# --------------------------------------------------------------------------


def test_conformance():
    levels = [20, 40, 100, 200]
    exact = measure.conformance(levels, [0.005 * level for level in levels])
    assert all(abs(error) < 1e-9 for error in exact.values())

    readings = [0.1, 0.21, 0.5, 1.0]
    errors = measure.conformance(levels, readings)
    assert errors[40] == pytest.approx(5.0)
    assert errors[20] == pytest.approx(0.0, abs=1e-9)

    with pytest.raises(ValueError):
        measure.conformance([20, 40, 200], [0.1, 0.2, 1.0])


def test_worst_abs_both_orders():
    assert measure.worst_abs({20: -7.0, 40: 6.0}, [20, 40]) == -7.0
    assert measure.worst_abs({20: 6.0, 40: -7.0}, [20, 40]) == -7.0
    assert measure.worst_abs({20: 7.0, 40: -6.0}, [20, 40]) == 7.0
    assert measure.worst_abs({20: -6.0, 40: 7.0}, [20, 40]) == 7.0
    assert measure.worst_abs({20: 9.0, 40: -1.0}, [40]) == -1.0


def test_gain_error():
    assert measure.gain_error_pct(1.0, 200) == pytest.approx(0.0, abs=0.05)
    assert measure.gain_error_pct(0.55, 100) == pytest.approx(10.0, abs=0.05)
    assert measure.gain_error_pct(0.45, 100) == pytest.approx(-10.0, abs=0.05)


# --------------------------------------------------------------------------
# Step response
# --------------------------------------------------------------------------

TAU = 1e-6
STEP = 2e-6


def exponential(initial, final, stop=20e-6):
    time = np.linspace(0.0, stop, 20001)
    rise = np.where(time < STEP, 0.0, 1 - np.exp(-(time - STEP) / TAU))
    return time, initial + (final - initial) * rise


def test_settle_rising_and_falling():
    time, value = exponential(0.0, 1.0)
    assert measure.settle_time(time, value, 1.0, 5, STEP) == \
        pytest.approx(TAU * math.log(20), rel=0.01)

    time, value = exponential(1.5, 0.5)
    assert measure.settle_time(time, value, 0.5, 5, STEP) == \
        pytest.approx(TAU * math.log(40), rel=0.01)


def test_settle_record_too_short():
    time, value = exponential(0.0, 1.0, stop=4e-6)
    with pytest.raises(ValueError):
        measure.settle_time(time, value, 1.0, 5, STEP)


def second_order(damping, time):
    natural = 2 * math.pi * 1e6
    damped = natural * math.sqrt(1 - damping ** 2)
    envelope = np.exp(-damping * natural * time) / math.sqrt(1 - damping ** 2)
    return 1 - envelope * np.sin(damped * time + math.acos(damping))


def test_overshoot_second_order():
    time = np.linspace(0.0, 5e-6, 50001)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    response = second_order(0.5, time)

    rising = 0.2 + 0.4 * response
    assert measure.overshoot_pct(time, rising, 0.2, 0.6, 0.0) == \
        pytest.approx(expected, rel=0.01)

    falling = 0.6 - 0.4 * response
    assert measure.overshoot_pct(time, falling, 0.6, 0.2, 0.0) == \
        pytest.approx(expected, rel=0.01)

    first_order = 1 - np.exp(-time / TAU)
    assert measure.overshoot_pct(time, first_order, 0.0, 1.0, 0.0) == 0.0

    with pytest.raises(ValueError):
        measure.overshoot_pct(time, rising, 0.6, 0.6, 0.0)


# --------------------------------------------------------------------------
# Test-mode trip
# --------------------------------------------------------------------------


def test_trip_error():
    assert measure.trip_error_pct(19.23e-6, 25e-6) == \
        pytest.approx(-23.08, abs=0.01)
    assert measure.trip_error_pct(30.77e-6, 25e-6) == \
        pytest.approx(23.08, abs=0.01)
    assert measure.worst_trip_abs([2.0, -23.1]) == pytest.approx(23.1)
    assert measure.worst_trip_abs([-2.0, 23.1]) == pytest.approx(23.1)
    assert measure.worst_trip_abs([-23.1, 2.0]) > 15


def test_read_wrdata(tmp_path):
    time = uniform_time()
    path = write_table(tmp_path / "out.txt", time, sine(time, 0.1, 0.5),
                       sine(time, 0.3))
    read_time, signals = measure.read_wrdata(path, ["vout", "vin"])
    assert np.allclose(read_time, time, rtol=1e-7, atol=0)
    assert measure.mean(read_time, signals["vout"], FREQUENCY, START) == \
        pytest.approx(0.5, rel=1e-3)
    assert measure.rms(read_time, signals["vin"], FREQUENCY, START) == \
        pytest.approx(0.3 / math.sqrt(2), rel=1e-3)


def test_read_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "sine.cir"
    deck.write_text(
        "wrdata reader check\n"
        "V1 a 0 sin(0.5 0.1 10meg)\n"
        "R1 a 0 1k\n"
        ".control\n"
        "tran 1n 400n\n"
        "wrdata out.txt v(a)\n"
        ".endc\n"
        ".end\n")
    subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    time, signals = measure.read_wrdata(tmp_path / "out.txt", ["a"])
    assert measure.ripple_pct(time, signals["a"], FREQUENCY, 0.0) == \
        pytest.approx(40.0, rel=0.01)


GARBLED = {
    "empty": "",
    "text": " 0.0 1.0 \n time v(a) \n 2e-9 1.0 \n",
    "decreasing": " 0.0 1.0 \n 2e-9 1.0 \n 1e-9 1.0 \n",
    "nan": " 0.0 1.0 \n 1e-9 nan \n 2e-9 1.0 \n",
    "ragged": " 0.0 1.0 0.0 2.0 \n 1e-9 1.0 \n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_raises(tmp_path, case):
    path = tmp_path / f"{case}.txt"
    path.write_text(GARBLED[case])
    columns = ["a", "b"] if case == "ragged" else ["a"]
    with pytest.raises(ValueError):
        measure.read_wrdata(path, columns)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_short_or_coarse_record_raises():
    time = uniform_time(periods=0.9)
    with pytest.raises(ValueError):
        measure.rms(time, sine(time, 0.3), FREQUENCY, 0.0)

    time = uniform_time(per_period=10)
    with pytest.raises(ValueError):
        measure.rms(time, sine(time, 0.3), FREQUENCY, START)


def test_period_average_removes_ripple():
    time = np.linspace(0, 2e-6, 4001)
    value = 1.0 + 0.1 * np.sin(2 * np.pi * 20e6 * time)
    smooth_time, smooth = measure.period_average(time, value, 10e6)
    assert np.allclose(smooth, 1.0, atol=1e-3)
    assert smooth_time[0] == pytest.approx(0.1e-6, rel=0.02)


def test_period_average_keeps_a_step():
    time = np.linspace(0, 2e-6, 4001)
    value = np.where(time < 1e-6, 1.0, 2.0)
    smooth_time, smooth = measure.period_average(time, value, 10e6)
    assert smooth[0] == pytest.approx(1.0)
    assert smooth[-1] == pytest.approx(2.0)
    assert smooth_time[np.argmax(smooth > 1.5)] == pytest.approx(1.05e-6, abs=2e-9)


def test_first_crossing_rising_ramp():
    time = np.linspace(0, 10e-6, 11)
    vdda = np.linspace(0, 3.3, 11)
    assert measure.first_crossing(time, vdda, 0.9 * 3.3) == pytest.approx(9e-6)


def test_first_crossing_never_or_already():
    time = np.linspace(0, 1, 5)
    with pytest.raises(ValueError):
        measure.first_crossing(time, np.zeros(5), 1.0)
    with pytest.raises(ValueError):
        measure.first_crossing(time, np.ones(5), 0.5)


# --------------------------------------------------------------------------
# Windows and drift
# --------------------------------------------------------------------------


def ramp_with_ripple(slope_per_us, periods=12.0, level=0.5):
    time = uniform_time(periods=periods)
    ramp = level * (1 + slope_per_us / 100 * (time - time.mean()) * 1e6)
    ripple = 0.01 * level * np.sin(2 * math.pi * 2 * FREQUENCY * time + 0.3)
    return time, ramp + ripple


def test_window_mean_stops_at_stop():
    time = uniform_time(periods=6)
    value = np.where(time < 3 * PERIOD, 1.0, 3.0) + sine(time, 0.2)
    assert measure.mean(time, value, FREQUENCY, 0.0, 3 * PERIOD) == \
        pytest.approx(1.0, abs=1e-3)
    assert measure.mean(time, value, FREQUENCY, 3 * PERIOD, 6 * PERIOD) == \
        pytest.approx(3.0, abs=2e-3)
    with pytest.raises(ValueError):
        measure.mean(time, value, FREQUENCY, 0.0, 7 * PERIOD)


def test_period_means_of_a_ramp():
    time = uniform_time(periods=4)
    centres, means = measure.period_means(time, 2e6 * time + sine(time, 0.1),
                                          FREQUENCY, 0.0)
    assert len(means) == 4
    assert np.allclose(centres, (np.arange(4) + 0.5) * PERIOD)
    assert np.allclose(means, 2e6 * centres, atol=1e-4)


@pytest.mark.parametrize("slope", [0.45, -0.45, 0.2, -2.0])
def test_drift_of_a_known_slope(slope):
    time, value = ramp_with_ripple(slope)
    assert measure.drift_pct_per_us(time, value, FREQUENCY, START) == \
        pytest.approx(slope, rel=0.02)


def test_drift_of_a_flat_signal_with_ripple():
    time, value = ramp_with_ripple(0.0)
    assert abs(measure.drift_pct_per_us(time, value, FREQUENCY, START)) < 1e-3


def test_drift_window_ignores_what_lies_outside():
    time, value = ramp_with_ripple(0.0)
    value = np.where(time < 3.5 * PERIOD, value * 3, value)
    assert abs(measure.drift_pct_per_us(time, value, FREQUENCY, 4 * PERIOD,
                                        11 * PERIOD)) < 1e-3


def test_drift_needs_periods_and_a_positive_level():
    time, value = ramp_with_ripple(0.3)
    with pytest.raises(ValueError):
        measure.drift_pct_per_us(time, value, FREQUENCY, START, START + 3 * PERIOD)
    with pytest.raises(ValueError):
        measure.drift_pct_per_us(time, -value, FREQUENCY, START)
    garbled = value.copy()
    garbled[40] = np.nan
    with pytest.raises(ValueError):
        measure.drift_pct_per_us(time, garbled, FREQUENCY, START)
    with pytest.raises(ValueError):
        measure.drift_pct_per_us(time[::-1], value, FREQUENCY, START)


def with_beat(time, value, beat, phase=0.3):
    """value with 2 % p-p at a frequency unrelated to FREQUENCY."""
    return value * (1 + 0.01 * np.sin(2 * math.pi * beat * time + phase))


BEATS = [(8e6, 0.0), (9.7e6, 1.1), (12.3e6, 2.0), (14.1e6, 4.0), (16e6, 5.5)]


@pytest.mark.parametrize("beat, phase", BEATS)
@pytest.mark.parametrize("frequency", [10e6, 100e6])
def test_window_mean_ignores_a_beat_ripple(beat, phase, frequency):
    time = np.linspace(0.0, 1.5e-6, round(1.5e-6 * frequency) * 40 + 1)
    level = 0.5 + 0.05 * np.sin(2 * math.pi * 2 * frequency * time)
    value = with_beat(time, level, beat, phase)
    assert measure.window_mean(time, value, frequency, 0.5e-6, 1.5e-6) == \
        pytest.approx(0.5, abs=0.5 * 5e-5)


def test_plain_mean_keeps_part_of_a_beat_ripple():
    # the worst phase of 8.5 MHz in 1 us leaves 1/(8.5 pi) of the amplitude
    time = np.linspace(0.0, 1e-6, 4001)
    value = with_beat(time, np.full_like(time, 0.5), 8.5e6, 0.0)
    plain = measure.mean(time, value, FREQUENCY, 0.0, 1e-6)
    assert plain - 0.5 == pytest.approx(0.5 * 0.01 / (8.5 * math.pi), rel=0.01)
    assert abs(measure.window_mean(time, value, FREQUENCY, 0.0, 1e-6) - 0.5) < 0.5 * 5e-5


def test_window_mean_of_a_ramp_is_its_centre():
    time = uniform_time(periods=12)
    value = 0.5 + 1e5 * time + sine(time, 0.05)
    assert measure.window_mean(time, value, FREQUENCY, 2 * PERIOD, 12 * PERIOD) == \
        pytest.approx(0.5 + 1e5 * 7 * PERIOD, rel=1e-4)


@pytest.mark.parametrize("beat, phase", BEATS)
@pytest.mark.parametrize("frequency", [10e6, 100e6])
def test_drift_ignores_a_beat_ripple(beat, phase, frequency):
    time = np.linspace(0.0, 1.5e-6, round(1.5e-6 * frequency) * 40 + 1)
    flat = with_beat(time, np.full_like(time, 0.5), beat, phase)
    assert abs(measure.drift_pct_per_us(time, flat, frequency, 0.5e-6, 1.5e-6)) < 0.01

    # 0.3 %/us is still caught, with its sign
    for slope in (0.3, -0.3):
        ramp = 0.5 * (1 + slope / 100 * (time - 1e-6) * 1e6)
        value = with_beat(time, ramp, beat, phase)
        assert measure.drift_pct_per_us(time, value, frequency, 0.5e-6, 1.5e-6) == \
            pytest.approx(slope, abs=0.01)


def test_even_weights_would_read_a_beat_ripple_as_drift():
    # the reason for the tapered fit: even weights through the period means
    time = np.linspace(0.0, 1e-6, 4001)
    value = with_beat(time, np.full_like(time, 0.5), 8.2e6, 0.0)
    centres, means = measure.period_means(time, value, 100e6, 0.0, 1e-6)
    even = 100 * np.polyfit(centres, means, 1)[0] / means.mean() * 1e-6
    assert abs(even) > 0.1
    assert abs(measure.drift_pct_per_us(time, value, 100e6, 0.0, 1e-6)) < 0.01


def test_taper():
    weights = measure.taper(9)
    assert weights.sum() == pytest.approx(1.0)
    assert np.all(weights > 0)
    assert np.allclose(weights, weights[::-1])
    assert weights.argmax() == 4
    with pytest.raises(ValueError):
        measure.taper(0)


def test_largest_magnitude_both_orders():
    assert measure.largest_magnitude([0.1, -0.3]) == -0.3
    assert measure.largest_magnitude([-0.3, 0.1]) == -0.3
    assert measure.largest_magnitude([0.3, -0.1]) == 0.3
    assert measure.largest_magnitude([-0.1, 0.3]) == 0.3
    with pytest.raises(ValueError):
        measure.largest_magnitude([])
    with pytest.raises(ValueError):
        measure.largest_magnitude([0.1, float("nan")])
