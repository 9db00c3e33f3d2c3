# ==========================================================================
# test_records.py  model records against detectors with known answers
# ==========================================================================

import math

import numpy as np
import pytest

from dorms import model, records
from test_model import ideal


def saved(tmp_path, parameters, corner="tt"):
    folder = records.parameter_folder(tmp_path, corner)
    folder.mkdir(parents=True)
    model.save(parameters, folder / "parameters.json")
    return tmp_path


def sharp(tau):
    """Ideal detector whose closed loop has time constant tau and no output filter."""
    parameters = ideal(tau=2 * tau)
    parameters.output_tau_s = 1e-12
    return parameters


# --------------------------------------------------------------------------
# Loop stepping
# --------------------------------------------------------------------------

def test_batched_loop_is_the_model():
    parameters = ideal(specific=20e-6, shift=0.05, floor=30e-9)
    peaks, diodes = np.array([0.03, 0.2]), np.array([2e-6, 9e-6])
    inflow = model.diode_inflow(peaks, 10e6, diodes, parameters)
    assert inflow == pytest.approx([model.diode_inflow(peak, 10e6, diode, parameters)
                                    for peak, diode in zip(peaks, diodes)], rel=1e-12)
    settled = model.settled_diode(peaks, 10e6, parameters, "square")
    assert settled == pytest.approx([model.settled_diode(peak, 10e6, parameters, "square")
                                     for peak in peaks], rel=1e-12)

    envelope = np.concatenate([np.full(5, 0.1), np.full(40, 0.18), np.full(20, 0.04)])
    long, short = records.envelope_runs([envelope, envelope[:30]], 10e6, parameters,
                                        substeps=1)
    whole = model.envelope_response(envelope, 10e6, parameters, substeps=1)
    assert np.allclose(long, whole, rtol=1e-12)
    assert np.allclose(short, whole[:30], rtol=1e-12)


# --------------------------------------------------------------------------
# Records on an ideal detector
# --------------------------------------------------------------------------

def test_ideal_detector_has_no_conformance_error(tmp_path):
    run = saved(tmp_path, ideal())
    lines, data = records.conformance_record(run, ["tt"])
    errors = np.array(list(data["corners"]["tt"].values()))
    assert errors.shape == (len(records.MAP_HZ), len(records.MAP_LEVELS_V))
    assert np.max(np.abs(errors)) < 0.05
    assert f"model, parameters of {run / 'spec/model/tt'}" in "\n".join(lines)


def test_conformance_entries_are_marked_against_the_limits():
    assert records.within_limits(0.04, -4.9).endswith("  ")
    assert records.within_limits(0.2, 5.1).endswith(" x")
    assert records.within_limits(0.02, -9.0).endswith("  ")
    assert records.within_limits(0.02, -10.5).endswith(" x")
    assert records.within_limits(0.25, 30.0) == "(30.00)"


def test_step_rises_with_the_closed_loop_time_constant():
    tau = 0.3e-6
    step = records.step_times([0.1], 10e6, sharp(tau))[0]
    assert step["tau_s"] == pytest.approx(tau, rel=0.05)
    assert step["settle_s"] == pytest.approx(tau * math.log(0.1 / 1.1 / 0.005), rel=0.05)


def test_substeps_follow_a_fine_integration():
    # one step a cycle is a third fast at 3 cycles a time constant
    parameters = ideal(tau=0.5e-6)
    envelope = np.concatenate([np.full(10, 0.1), np.full(30, 0.2), np.full(30, 0.05)])
    start = model.settled_diode(np.array([0.1]), 10e6, parameters)
    fine, auto, single = (records.envelope_runs([envelope], 10e6, parameters, start,
                                                substeps=count)[0] for count in (40, None, 1))
    assert np.max(np.abs(auto / fine - 1)) < 0.025
    assert np.max(np.abs(single / fine - 1)) > 0.1
    assert model.substeps_of(10e6) == 8 and model.substeps_of(100e6) == 1


def test_am_response_falls_3_db_at_its_pole(monkeypatch):
    monkeypatch.setattr(records, "WARM_UP_S", 2e-6)
    tau = 0.16e-6
    sweep = (100e3, 200e3, 300e3, 500e3, 700e3, 1e6, 1.5e6, 2e6, 3e6)
    transfer = records.am_transfer([0.1], 100e6, sweep, sharp(tau))[0]
    assert abs(transfer[0]) == pytest.approx(1, abs=0.01)
    assert records.corner_frequency(sweep, np.abs(transfer)) == pytest.approx(
        1 / (2 * math.pi * tau), rel=0.2)
    assert math.degrees(np.angle(transfer[5])) == pytest.approx(-45, abs=8)


def test_corner_frequency_of_a_single_pole_and_a_flat_sweep():
    sweep = np.geomspace(1e3, 1e6, 40)
    pole = 50e3
    magnitude = 1 / np.sqrt(1 + (sweep / pole) ** 2)
    assert records.corner_frequency(sweep, magnitude) == pytest.approx(pole, rel=0.02)
    with pytest.raises(ValueError):
        records.corner_frequency(sweep, np.ones_like(sweep))


# --------------------------------------------------------------------------
# Crest factor
# --------------------------------------------------------------------------

def test_burst_shapes_keep_the_crest_factor():
    assert records.duty(3, "sine") == pytest.approx(2 / 9)
    assert records.duty(1.5, "square") == pytest.approx(4 / 9)
    with pytest.raises(ValueError):
        records.duty(1, "sine")
    for on, period in records.burst_shapes(3, "sine", 10e6):
        assert on / period == pytest.approx(2 / 9)
    assert (2, 9) in records.burst_shapes(3, "sine", 10e6)
    assert records.burst_shapes(1, "square", 10e6) == [(1, 1)]


def test_crest_factor_error_rises_as_the_envelope_slows():
    parameters = ideal(tau=0.4e-6)
    fast, middle, slow = records.crest_factor_errors([(3, 2, 9), (3, 6, 27), (3, 22, 99)],
                                                     "sine", 10e6, parameters)
    assert fast > middle > slow and slow < fast - 20


def test_ideal_detector_reads_a_steady_square_as_its_rms():
    error, = records.crest_factor_errors([(1, 1, 1)], "square", 10e6, ideal())
    assert abs(error) < 0.05


# --------------------------------------------------------------------------
# AGC loop
# --------------------------------------------------------------------------

def test_agc_loop_settles_to_its_setpoint():
    errors, setpoints = records.agc_steps([0.1, 0.1], [6.0, -6.0], 10e6, ideal(), 2.6e-6,
                                          record_s=30e-6)
    assert errors[:, 0] == pytest.approx([6.0, -6.0], abs=1e-9)
    assert np.abs(errors[:, -1]).max() < 0.01
    assert setpoints[0] == pytest.approx(model.reading(0.1, 10e6, ideal()), rel=1e-9)
    (up_1db, up_fine), _ = records.agc_figures(errors[0], 10e6)
    (down_1db, down_fine), _ = records.agc_figures(errors[1], 10e6)
    assert 0 < up_1db < up_fine and 0 < down_1db < down_fine
    assert up_fine < down_fine


def test_agc_figures_refuse_an_unsettled_loop():
    with pytest.raises(ValueError):
        records.agc_figures(np.linspace(6, 0.5, 100), 10e6)


def test_crossover_of_a_pure_integrator():
    sweep = np.geomspace(1e3, 1e7, 200)
    gain = records.loop_gain(sweep, np.ones(len(sweep)), 0.5, 2e-6, 10e6)
    unity, margin = records.crossover(sweep, gain)
    slope = records.AGC_SLOPE_DB_V * math.log(10) / 20
    expected = slope * 0.5 / (2 * math.pi * 2e-6)
    assert unity == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90 - 360 * expected / 10e6, abs=0.2)


# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

def test_missing_parameters_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.load_corner(tmp_path, "slow")
    assert records.main(["conformance", "--run", str(tmp_path), "--out", str(tmp_path / "out"),
                         "--corners", "tt"]) == 1
    assert "FAILED" in (tmp_path / "out" / "conformance.txt").read_text()
