# ==========================================================================
# test_servo_loop.py  servo loop gain and step figures
# ==========================================================================

import math

import numpy as np
import pytest

from dorms import servo_loop

FREQUENCY = np.logspace(1, 8, 281)


def integrator_loop(crossover, margin, scale=1.0):
    """T = K / ((s + w0) (1 + s/p)), w0 at 1 Hz, with its unity crossover and phase margin
    given at scale 1."""
    pole = crossover / math.tan(math.radians(90 - margin))
    s = 2j * math.pi * FREQUENCY
    gain = 2 * math.pi * crossover * math.sqrt(1 + (crossover / pole) ** 2)
    return scale * gain / ((s + 2 * math.pi) * (1 + s / (2 * math.pi * pole)))


def injections(loop, ratio):
    """Voltage and current injection ratios at a cut whose impedance ratio is ratio."""
    forward = loop * (1 + ratio)
    return forward + ratio, (forward + 1) / ratio


def write_table(path, values):
    rows = np.column_stack([FREQUENCY, values.real, values.imag])
    np.savetxt(path, rows)


# --------------------------------------------------------------------------
# Loop gain
# --------------------------------------------------------------------------

def test_combined_injection_removes_the_cut_impedance():
    loop = integrator_loop(100e3, 60)
    # a high-impedance node on the return side, and one with a reactive ratio
    for ratio in (50.0, 0.02, 3 - 4j):
        voltage, current = injections(loop, ratio)
        assert np.allclose(servo_loop.combined_gain(voltage, current), loop, rtol=1e-9)


def test_margin_of_a_known_loop():
    crossover, margin, low = servo_loop.phase_margin(FREQUENCY, integrator_loop(100e3, 60))
    assert crossover == pytest.approx(100e3, rel=0.01)
    assert margin == pytest.approx(60, abs=0.3)
    assert low > 60


def test_twice_the_gain_moves_the_crossover():
    crossover, margin, _ = servo_loop.phase_margin(FREQUENCY, integrator_loop(100e3, 60, 2))
    assert 150e3 < crossover < 200e3
    assert margin < 50


def test_voltage_injection_alone_misses_the_crossover_at_a_high_impedance_cut():
    # T(1 + r) + r never falls below r
    voltage, _ = injections(integrator_loop(100e3, 60), 50.0)
    with pytest.raises(ValueError, match="does not fall"):
        servo_loop.phase_margin(FREQUENCY, voltage)


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="not negative feedback"):
        servo_loop.phase_margin(FREQUENCY, -integrator_loop(100e3, 60))


def test_loop_without_crossover_fails():
    with pytest.raises(ValueError, match="does not fall"):
        servo_loop.phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10 + 0j))


@pytest.mark.parametrize("margin", [50, 70])
def test_level_reads_its_margin(tmp_path, margin):
    voltage, current = injections(integrator_loop(100e3, margin), 20.0)
    write_table(tmp_path / "servo_tv_0.txt", voltage)
    write_table(tmp_path / "servo_ti_0.txt", current)
    figures = servo_loop.level_figures(tmp_path, "0", "_zero")
    assert figures["phase_margin_zero_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["ugf_zero_khz"] == pytest.approx(100, rel=0.01)


def test_missing_or_garbled_injection_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        servo_loop.level_figures(tmp_path, "0", "_zero")
    (tmp_path / "servo_tv_0.txt").write_text("1 2\n3 4\n")
    with pytest.raises(ValueError, match="not \\(frequency"):
        servo_loop.read_complex(tmp_path / "servo_tv_0.txt")
    (tmp_path / "servo_tv_0.txt").write_text("1 2 3\n1 oops 4\n")
    with pytest.raises(ValueError):
        servo_loop.read_complex(tmp_path / "servo_tv_0.txt")


# --------------------------------------------------------------------------
# Step response
# --------------------------------------------------------------------------

def second_order_step(damping, size=-100e-9, natural=2 * math.pi * 50e3, base=5e-6):
    time = np.linspace(0, servo_loop.STEP_END, 20001)
    after = np.clip(time - servo_loop.STEP_TIME, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * natural * after) * (
        np.cos(damped * after) + damping * natural / damped * np.sin(damped * after))
    return time, base + size * response


def test_overshoot_gives_the_two_pole_margin():
    # damping 0.5 overshoots by 16.3 % and belongs to a 51.8 degree margin
    time, value = second_order_step(0.5)
    figures = servo_loop.step_figures(time, value)
    assert figures["step_overshoot_pct"] == pytest.approx(16.30, abs=0.05)
    assert figures["phase_margin_step_deg"] == pytest.approx(51.83, abs=0.1)
    assert figures["step_change_na"] == pytest.approx(-100, rel=1e-3)
    assert figures["step_drift_pct_us"] < 1e-3


def test_margin_rises_with_damping():
    assert servo_loop.margin_from_overshoot(4.3) == pytest.approx(65.5, abs=0.3)
    assert servo_loop.margin_from_overshoot(30) < servo_loop.margin_from_overshoot(10)
    with pytest.raises(ValueError):
        servo_loop.margin_from_overshoot(0)


def test_step_without_overshoot_gives_a_bound_only():
    time = np.linspace(0, servo_loop.STEP_END, 20001)
    after = np.clip(time - servo_loop.STEP_TIME, 0, None)
    figures = servo_loop.step_figures(time, 1e-6 * (1 - np.exp(-after / 5e-6)))
    assert figures["step_overshoot_pct"] < servo_loop.OVERSHOOT_RESOLUTION_PCT
    assert "phase_margin_step_deg" not in figures
    assert figures["phase_margin_step_min_deg"] == pytest.approx(73.8, abs=0.1)


def test_drift_is_read_in_the_windows():
    time, value = second_order_step(0.7)
    # 10 pA per us is 0.01 % of the 100 nA step per us
    figures = servo_loop.step_figures(time, value + 10e-12 * time / 1e-6)
    assert figures["step_drift_pct_us"] == pytest.approx(0.01, rel=0.02)


def test_short_or_flat_record_fails():
    time, value = second_order_step(0.5)
    with pytest.raises(ValueError, match="record ends"):
        servo_loop.step_figures(time[:1000], value[:1000])
    with pytest.raises(ValueError, match="does not move"):
        servo_loop.step_figures(time, np.full(time.size, 1e-6))
