# ==========================================================================
# test_model.py  model equations against cases with known answers
# ==========================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from dorms import model, model_bench

GRID = (1e-6, 10e-6, 100e-6, 1e-3)


def flat(value):
    return model.Table(GRID, (value,) * len(GRID))


def ideal(specific=1e-12, shift=0.0, floor=0.0, output_ratio=8.0, tau=0.2e-6, charge=0.0):
    """A detector with a strong-inversion squarer, exact ratios and 1 mS."""
    return model.Parameters(
        corner="ideal", gm_siemens=1e-3, gm_pole_hz=1e15,
        gm_response=((1e6, 1e9), (1.0, 1.0)), delivered=flat(1e-3), sqin_charge=charge,
        compression=((0.0, 1.0), (1.0, 1.0)), offset_amps=flat(0.0),
        specific=flat(specific), replica_shift=flat(shift),
        subtract_ratio=flat(1.0), feedback_ratio=flat(8.0), output_ratio=flat(output_ratio),
        transimpedance=flat(7000.0), floor_amps=flat(floor),
        averaging_tau=flat(tau), output_tau_s=0.1e-6)


# --------------------------------------------------------------------------
# Squarer law
# --------------------------------------------------------------------------

def test_inversion_round_trip():
    currents = np.array([1e-4, 0.1, 1.0, 30.0, 1e4])
    assert np.allclose(model.inversion(model.inversion_inverse(currents)), currents, rtol=1e-9)


def test_strong_inversion_law():
    ib = 50e-6
    current = np.array([-100e-6, -20e-6, 0.0, 35e-6, 150e-6])
    output = model.squarer_output(current, ib, specific=1e-12)
    assert np.allclose(output, 2 * ib + current ** 2 / (8 * ib), rtol=1e-4)


def test_strong_inversion_clips_beyond_four_ib():
    ib = 10e-6
    output = model.squarer_output(np.array([60e-6, -80e-6]), ib, specific=1e-12)
    assert np.allclose(output, [60e-6, 80e-6], rtol=1e-4)


def test_weak_inversion_is_translinear():
    ib, current = 1e-6, 3e-6
    output = model.squarer_output(current, ib, specific=1.0)
    assert output == pytest.approx(math.sqrt(current ** 2 + 4 * ib ** 2), rel=1e-3)


def test_moderate_inversion_gain_lies_between():
    ib, current = 10e-6, 5e-6
    strong = model.squarer_output(current, ib, 1e-12) - 2 * ib
    weak = model.squarer_output(current, ib, 1.0) - 2 * ib
    moderate = model.squarer_output(current, ib, ib) - 2 * ib
    assert strong < moderate < weak
    assert weak == pytest.approx(2 * strong, rel=0.05)


def test_replica_shift_raises_the_pedestal():
    ib = 20e-6
    assert model.replica_output(ib, ib, 0.0) == pytest.approx(2 * ib, rel=1e-9)
    low = model.replica_output(ib, ib, 0.05) / (2 * ib) - 1
    high = model.replica_output(ib * 10, ib, 0.05) / (20 * ib) - 1
    assert low > high > 0


# --------------------------------------------------------------------------
# Loop
# --------------------------------------------------------------------------

def test_ideal_loop_reads_the_rms_current():
    parameters = ideal()
    peak = 0.1
    diode = model.settled_diode(peak, 10e6, parameters)
    assert diode * 8 == pytest.approx(1e-3 * peak / math.sqrt(2), rel=1e-3)
    assert model.reading(peak, 10e6, parameters) == pytest.approx(
        7000 * 1e-3 * peak / math.sqrt(2), rel=1e-3)


def test_ideal_loop_conforms():
    errors = model.conformance_errors((0.02, 0.2), 10e6, ideal())
    assert abs(errors[0.02]) < 0.05 and abs(errors[0.2]) < 0.05


def test_output_ratio_scales_the_reading_not_the_conformance():
    full = model.reading(0.1, 10e6, ideal())
    seven = model.reading(0.1, 10e6, ideal(output_ratio=7.0))
    assert seven / full == pytest.approx(7 / 8, rel=1e-6)


def test_replica_excess_reads_low_by_sixteen_times():
    # a replica 0.5% strong gives Ib = Irms / sqrt(1 + 16 * 0.005)
    strong = ideal()
    strong.subtract_ratio = flat(1.005)
    ratio = model.reading(0.1, 10e6, strong) / model.reading(0.1, 10e6, ideal())
    assert ratio == pytest.approx(1 / math.sqrt(1.08), rel=1e-3)


def test_floor_current_lifts_low_levels_most():
    errors = model.conformance_errors((0.02, 0.2), 10e6, ideal(floor=50e-9))
    assert errors[0.02] > 0.3 and abs(errors[0.2]) < errors[0.02] / 5


# --------------------------------------------------------------------------
# Envelope
# --------------------------------------------------------------------------

def test_burst_envelope_crest_factor():
    envelope = model.burst_envelope(3, 2, periods=1)
    assert len(envelope) == 9 and envelope.sum() == 2
    phases = np.linspace(0, 2 * math.pi * len(envelope), 9000, endpoint=False)
    signal = np.repeat(envelope, 1000) * np.sin(phases)
    assert np.max(np.abs(signal)) / np.sqrt(np.mean(signal ** 2)) == pytest.approx(3, rel=1e-3)


def test_burst_envelope_refuses_a_broken_period():
    with pytest.raises(ValueError):
        model.burst_envelope(3, 1, periods=2)


def test_steady_sine_has_no_crest_factor_error():
    # crest factor sqrt(2) with one cycle on is a steady sine
    envelope = model.burst_envelope(math.sqrt(2), 1, periods=5)
    assert envelope.min() == 1
    error = model.crest_factor_error(math.sqrt(2), 1, 10e6, 0.05, ideal(), periods=20)
    assert abs(error) < 0.05


def test_slow_envelope_reads_the_mean_of_the_local_rms():
    # bursts far slower than the loop read near sqrt(D) of the true RMS
    fast = model.crest_factor_error(3, 2, 100e6, 0.05, ideal(tau=1e-9), periods=20)
    slow = model.crest_factor_error(3, 200, 100e6, 0.05, ideal(tau=1e-9), periods=4)
    assert slow < fast - 20


def test_step_settles_with_the_averaging_time():
    parameters = ideal(tau=0.4e-6)
    envelope = np.concatenate([np.full(10, 0.1), np.full(200, 0.11)])
    trace = model.envelope_response(envelope, 10e6, parameters)
    assert trace[-1] == pytest.approx(model.reading(0.11, 10e6, parameters), rel=1e-3)
    assert trace[12] < trace[-1]


# --------------------------------------------------------------------------
# Tables and files
# --------------------------------------------------------------------------

def test_table_interpolates_in_log_ib():
    table = model.Table((1e-6, 100e-6), (0.0, 2.0))
    assert table(10e-6) == pytest.approx(1.0)


def test_table_refuses_a_falling_axis():
    with pytest.raises(ValueError):
        model.Table((2e-6, 1e-6), (0.0, 1.0))


def test_front_end_refuses_a_frequency_outside():
    with pytest.raises(ValueError):
        model.front_end_gain(2e9, 10e-6, ideal())


def test_parameters_survive_a_file(tmp_path):
    parameters = ideal(floor=3e-9)
    model.save(parameters, tmp_path / "parameters.json")
    again = model.load(tmp_path / "parameters.json")
    assert model.reading(0.05, 10e6, again) == model.reading(0.05, 10e6, parameters)


# --------------------------------------------------------------------------
# Bench parsing and fits
# --------------------------------------------------------------------------

def test_echoed_reads_a_line_and_refuses_a_missing_one():
    text = "x\ndc_7e-6 = 1.5e-05 -2\noffset_7e-6 = 3\n"
    assert model_bench.echoed(text, "dc_7e-6") == [1.5e-05, -2.0]
    with pytest.raises(ValueError):
        model_bench.echoed(text, "dc_14e-6")


def test_single_pole_of_a_known_roll_off():
    pole = 50e6
    ratio = math.sqrt((1 + (10e6 / pole) ** 2) / (1 + (100e6 / pole) ** 2))
    assert model_bench.single_pole(ratio, 10e6, 100e6) == pytest.approx(pole, rel=1e-9)


def test_first_order_tau_of_an_exponential():
    time = np.linspace(0, 6e-6, 3001)
    value = 1 + 0.02 * (time > 1e-6) * (1 - np.exp(-(time - 1e-6) / 0.35e-6))
    assert model_bench.first_order_tau(time, value, 1e-6) == pytest.approx(0.35e-6, rel=0.02)
    with pytest.raises(ValueError):
        model_bench.first_order_tau(time, np.ones_like(time), 1e-6)


def test_filter_tau_finds_the_output_pole():
    time = np.linspace(0, 3e-6, 1501)
    source = (time > 1e-6).astype(float)
    target = (time > 1e-6) * (1 - np.exp(-(time - 1e-6) / 0.1e-6))
    assert model_bench.filter_tau(time, source, target, 1e-6) == pytest.approx(0.1e-6, rel=0.05)


def test_fit_specific_recovers_the_inversion():
    ib, specific = 20e-6, 8e-6
    current = np.linspace(-60e-6, 60e-6, 121)
    signal = model.squarer_output(current, ib, specific) - 2 * ib
    fitted = model_bench.fit_specific(current, signal, ib)
    assert fitted == pytest.approx(specific, rel=0.01)


def test_read_columns_refuses_a_short_file(tmp_path):
    path = tmp_path / "short"
    path.write_text("1 2\n3 4\n")
    with pytest.raises(ValueError):
        model_bench.read_columns(path, 4)
    with pytest.raises(OSError):
        model_bench.read_columns(tmp_path / "missing", 4)


def test_sqin_node_is_a_pole_at_small_signal():
    # a small sine through the node's lag: the squared output falls by 1 / (1 + (f / pole)^2)
    ib, specific = 20e-6, 5e-6
    pole = 80e6
    charge = model_bench.node_charge(pole, ib, specific)
    shape = model.carrier_shape("sine")
    current = 0.05 * ib * shape[None, :]
    slow = model.node_output(current, ib, specific, charge, 1e6) - 2 * ib
    fast = model.node_output(current, ib, specific, charge, pole) - 2 * ib
    assert fast / slow == pytest.approx(0.5, rel=0.02)


def test_square_carrier_reads_its_peak_as_rms():
    # a square wave's RMS equals its peak, a sine's is peak / sqrt(2)
    parameters = ideal()
    square = model.reading(0.1, 10e6, parameters, carrier="square")
    sine = model.reading(0.1, 10e6, parameters)
    assert square / sine == pytest.approx(math.sqrt(2), rel=1e-3)
    with pytest.raises(ValueError):
        model.carrier_shape("triangle")
