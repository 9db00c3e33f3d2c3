# ==========================================================================
# test_figures.py  bench figures from synthetic run folders
# ==========================================================================

import math

import numpy as np
import pytest

from dorms import figures

PERIOD = 1.0 / figures.IF_FREQUENCY
GAIN = 7.07 / 1000 / math.sqrt(2)


def write_trace(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def time_axis(stop, frequency=figures.IF_FREQUENCY, per_period=40):
    return np.linspace(0.0, stop, round(stop * frequency) * per_period + 1)


def with_ripple(time, vout, ripple=0.0, frequency=figures.IF_FREQUENCY):
    return vout * (1 + ripple * np.sin(2 * math.pi * 2 * frequency * time))


def staircase(time, steps, tau=0.1e-6, drift_pct_us=0.0, initial=0.0):
    """Levels in V held until each end, each approached with time constant tau."""
    vout = np.zeros_like(time)
    previous, begin = initial, 0.0
    for value, end in steps:
        span = (time >= begin) & (time <= end + 1e-15)
        settle = 1 - np.exp(-(time[span] - begin) / tau)
        ramp = 1 + drift_pct_us / 100 * (time[span] - end) * 1e6
        vout[span] = (previous + (value - previous) * settle) * ramp
        previous, begin = value, end
    return vout


def conformance_trace(path, scale=None, drift_pct_us=0.0, gain=1.0):
    scale = scale or {}
    steps = [(GAIN * gain * level * (1 + scale.get(level, 0.0)), end)
             for level, end in figures.CONFORMANCE_STAIRCASE]
    time = time_axis(figures.CONFORMANCE_STAIRCASE[-1][1])
    write_trace(path, time, with_ripple(time, staircase(time, steps, drift_pct_us=drift_pct_us), 0.005))


# --------------------------------------------------------------------------
# Conformance and 100 MHz
# --------------------------------------------------------------------------

def test_conformance_known_errors(tmp_path):
    conformance_trace(tmp_path / "conformance.txt", {20: 0.08, 200: -0.03}, gain=1.05)
    result = figures.conformance(tmp_path)
    assert result["law_error_20_pct"] == pytest.approx(8.0, abs=0.01)
    assert result["law_error_200_pct"] == pytest.approx(-3.0, abs=0.01)
    assert result["error_20_pct"] == pytest.approx(8.0, abs=0.01)
    assert result["error_40_200_pct"] == pytest.approx(3.0, abs=0.01)
    assert result["gain_signed_pct"] == pytest.approx(5.0, abs=0.01)
    assert result["gain_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert result["drift_pct_us"] < 0.01


def test_conformance_low_reading_is_reported_as_magnitude(tmp_path):
    conformance_trace(tmp_path / "conformance.txt", {level: -0.1 for level in (100,)})
    result = figures.conformance(tmp_path)
    assert result["gain_signed_pct"] == pytest.approx(-10.0, abs=0.01)
    assert result["gain_error_pct"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("drift", [0.45, -0.45])
def test_conformance_drift_both_signs(tmp_path, drift):
    conformance_trace(tmp_path / "conformance.txt", drift_pct_us=drift)
    result = figures.conformance(tmp_path)
    assert result["drift_pct_us"] == pytest.approx(abs(drift), rel=0.03)
    assert result["drift_20_pct_us"] == pytest.approx(drift, rel=0.03)


def test_conformance_unsettled_level_shows_in_drift(tmp_path):
    steps = [(GAIN * level, end) for level, end in figures.CONFORMANCE_STAIRCASE]
    time = time_axis(figures.CONFORMANCE_STAIRCASE[-1][1])
    write_trace(tmp_path / "conformance.txt", time, staircase(time, steps, tau=1.5e-6))
    assert figures.conformance(tmp_path)["drift_pct_us"] > 0.2


def test_conformance_ripple_of_the_200_mv_hold(tmp_path):
    # 1 % p-p on every hold but the last, 3 % p-p on the 200 mV hold
    steps = [(GAIN * level, end) for level, end in figures.CONFORMANCE_STAIRCASE]
    time = time_axis(figures.CONFORMANCE_STAIRCASE[-1][1])
    vout = staircase(time, steps)
    last = time > figures.CONFORMANCE_STAIRCASE[-2][1]
    vout = np.where(last, with_ripple(time, vout, 0.015), with_ripple(time, vout, 0.005))
    write_trace(tmp_path / "conformance.txt", time, vout)
    result = figures.conformance(tmp_path)
    assert result["ripple_200_pct"] == pytest.approx(3.0, rel=0.01)
    assert result["law_error_200_pct"] == pytest.approx(0.0, abs=0.01)


def test_conformance_short_record_fails(tmp_path):
    time = time_axis(figures.CONFORMANCE_STAIRCASE[-1][1] - 2e-6)
    write_trace(tmp_path / "conformance.txt", time, np.full_like(time, 0.5))
    with pytest.raises(ValueError):
        figures.conformance(tmp_path)


def hf_traces(folder, loss, tau=0.1e-6):
    reference = GAIN * 100
    time = time_axis(figures.HF_REFERENCE_END)
    vout = with_ripple(time, np.full_like(time, reference), 0.005)
    write_trace(folder / "hf_10meg.txt", time, vout)

    steps = [(2e-4, figures.HF_INPUT)]
    steps += [(GAIN * level * (1 + loss[level]), end) for level, end in figures.HF_STAIRCASE]
    time = time_axis(figures.HF_STAIRCASE[-1][1], figures.HF_FREQUENCY, 20)
    vout = with_ripple(time, staircase(time, steps, tau, initial=2e-4), 0.005, figures.HF_FREQUENCY)
    write_trace(folder / "hf_100meg.txt", time, vout)


HF_LOSS = {20: -0.30, 40: -0.06, 100: -0.02, 200: -0.01}


def test_hf_against_the_reference(tmp_path):
    hf_traces(tmp_path, HF_LOSS)
    result = figures.hf(tmp_path)
    assert result["added_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["law_error_100mhz_20_pct"] == pytest.approx(-30.0, abs=0.01)
    assert result["law_error_100mhz_200_pct"] == pytest.approx(-1.0, abs=0.01)
    assert result["error_100mhz_20_pct"] == pytest.approx(30.0, abs=0.01)
    assert result["error_100mhz_40_200_pct"] == pytest.approx(6.0, abs=0.01)
    assert result["final_100mhz_mv"] == pytest.approx(1e3 * GAIN * 20 * 0.7, rel=1e-4)
    assert result["floor_100mhz_mv"] == pytest.approx(0.2, rel=0.01)
    assert result["drift_pct_us"] < 0.01


def test_hf_acquisition_of_the_first_step(tmp_path):
    # 20 mV climbs from 0.2 mV with tau, then the staircase rises on
    tau = 1.5e-6
    hf_traces(tmp_path, HF_LOSS, tau=tau)
    result = figures.hf(tmp_path)
    end = figures.HF_STAIRCASE[0][1]
    level = GAIN * 20 * 0.7
    final = 2e-4 + (level - 2e-4) * (1 - math.exp(-(end - 0.5e-6 - figures.HF_INPUT) / tau))
    expected = -tau * math.log((level - 0.95 * final) / (level - 2e-4))
    assert result["acquire_100mhz_us"] == pytest.approx(expected * 1e6, rel=0.02)
    assert 3 < result["acquire_100mhz_us"] < 6


def test_hf_not_acquired_leaves_its_time_out(tmp_path):
    hf_traces(tmp_path, HF_LOSS)
    time, signals = figures.read_output(tmp_path, "hf_100meg.txt")
    vout = signals["vout"]
    first = time <= figures.HF_STAIRCASE[0][1]
    vout[first] = 2e-4 + GAIN * 20 * np.exp((time[first] - figures.HF_STAIRCASE[0][1]) / 0.5e-6)
    write_trace(tmp_path / "hf_100meg.txt", time, vout)
    result = figures.hf(tmp_path)
    assert "acquire_100mhz_us" not in result
    assert result["drift_100mhz_20_pct_us"] > 0.2
    assert result["drift_pct_us"] > 0.2


@pytest.mark.parametrize("level", [20, 200])
def test_hf_unsettled_level_shows_in_its_drift(tmp_path, level):
    hf_traces(tmp_path, HF_LOSS)
    time, signals = figures.read_output(tmp_path, "hf_100meg.txt")
    ends = dict(figures.HF_STAIRCASE)
    window = (time > ends[level] - 1e-6) & (time <= ends[level])
    vout = signals["vout"]
    vout[window] *= 1 - 0.004e6 * (time[window] - ends[level])
    write_trace(tmp_path / "hf_100meg.txt", time, vout)
    result = figures.hf(tmp_path)
    assert result[f"drift_100mhz_{level}_pct_us"] == pytest.approx(-0.4, abs=0.01)
    assert result["drift_pct_us"] == pytest.approx(0.4, abs=0.01)


def test_hf_missing_or_short_record_fails(tmp_path):
    hf_traces(tmp_path, HF_LOSS)
    time, signals = figures.read_output(tmp_path, "hf_100meg.txt")
    keep = time <= figures.HF_STAIRCASE[-1][1] - 0.5e-6
    write_trace(tmp_path / "hf_100meg.txt", time[keep], signals["vout"][keep])
    with pytest.raises(ValueError):
        figures.hf(tmp_path)
    (tmp_path / "hf_100meg.txt").unlink()
    with pytest.raises(ValueError):
        figures.hf(tmp_path)


def bandwidth_trace(folder, frequency, loss=None, stop=None):
    loss = loss or {}
    steps = [(GAIN * level * (1 + loss.get(level, 0.0)), end)
             for level, end in figures.BANDWIDTH_STAIRCASE]
    time = time_axis(stop or figures.BANDWIDTH_STAIRCASE[-1][1], frequency, 40)
    folder.mkdir()
    write_trace(folder / "bandwidth.txt", time, with_ripple(time, staircase(time, steps), 0.005, frequency))
    (folder / "frequency.txt").write_text(f"{frequency:.6E}\n")


def test_bandwidth_losses_against_the_reference(tmp_path):
    bandwidth_trace(tmp_path / "10meg", 10e6, {200: 0.02})
    reference = figures.bandwidth(tmp_path / "10meg")
    assert reference["frequency_mhz"] == pytest.approx(10.0)
    assert reference["reading_100_mv"] == pytest.approx(1e3 * GAIN * 100, rel=1e-4)

    loss = {20: -0.25, 40: -0.08, 100: -0.03, 200: 0.01}
    bandwidth_trace(tmp_path / "50meg", 50e6, loss)
    result = figures.bandwidth(tmp_path / "50meg")
    assert result["frequency_mhz"] == pytest.approx(50.0)
    readings = {level: result[f"reading_{level}_mv"] for level in figures.HF_LEVELS_MV}
    errors = figures.errors_against(readings, reference["reading_100_mv"])
    for level in figures.HF_LEVELS_MV:
        assert errors[level] == pytest.approx(100 * loss[level], abs=0.01)
    assert result["drift_pct_us"] < 0.01


def test_bandwidth_short_record_fails(tmp_path):
    bandwidth_trace(tmp_path / "70meg", 70e6, stop=figures.BANDWIDTH_STAIRCASE[-1][1] - 2e-6)
    with pytest.raises(ValueError):
        figures.bandwidth(tmp_path / "70meg")


def test_bandwidth_without_its_frequency_fails(tmp_path):
    bandwidth_trace(tmp_path / "30meg", 30e6)
    (tmp_path / "30meg" / "frequency.txt").write_text("freq\n")
    with pytest.raises(ValueError):
        figures.bandwidth(tmp_path / "30meg")


# --------------------------------------------------------------------------
# Fold
# --------------------------------------------------------------------------

def test_ripple_of_a_known_second_harmonic(tmp_path):
    time = time_axis(figures.RIPPLE_END)
    write_trace(tmp_path / "ripple.txt", time, with_ripple(time, np.ones_like(time), 0.01))
    result = figures.ripple(tmp_path)
    assert result["ripple_pct"] == pytest.approx(2.0, rel=0.01)
    assert result["drift_pct_us"] < 1e-3


def test_supply_adds_both_rails_and_checks_vout(tmp_path):
    time = time_axis(figures.SUPPLY_END)
    vout = 1.0 - 0.003 * (time - figures.SUPPLY_END) * 1e6
    write_trace(tmp_path / "supply.txt", time, vout,
                np.full_like(time, 3.0e-3), np.full_like(time, 0.1e-3))
    result = figures.supply(tmp_path)
    assert result["idd_ma"] == pytest.approx(3.1)
    assert result["drift_pct_us"] == pytest.approx(0.3, rel=0.02)


@pytest.mark.parametrize("itest_ua, expected", [(19.23, 23.08), (28.0, 12.0)])
def test_trip_early_and_late(tmp_path, itest_ua, expected):
    (tmp_path / "trip.txt").write_text(f"{itest_ua}\n")
    result = figures.trip(tmp_path)
    assert result["trip_error_pct"] == pytest.approx(expected, abs=0.01)
    assert math.copysign(1, result["trip_signed_pct"]) == math.copysign(1, itest_ua - 25)


def test_trip_garbled_or_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.trip(tmp_path)
    (tmp_path / "trip.txt").write_text("trip below the search range\n")
    with pytest.raises(ValueError):
        figures.trip(tmp_path)


# --------------------------------------------------------------------------
# Steps
# --------------------------------------------------------------------------

def test_loop_step_overshoot_and_settling(tmp_path):
    time = time_axis(figures.STEP_END, per_period=200)
    after = np.clip(time - figures.STEP_TIME, 0, None)
    step = 0.4 * (1 - np.exp(-after / 0.3e-6) * np.cos(after / 0.3e-6))
    vout = 1.0 + np.where(time > figures.STEP_TIME, step, 0.0)
    write_trace(tmp_path / "loop_step.txt", time, with_ripple(time, vout, 0.005))
    result = figures.loop_step(tmp_path)
    expected = 100 * math.exp(-0.75 * math.pi) * math.sqrt(0.5)
    assert result["overshoot_pct"] == pytest.approx(expected, abs=0.5)

    # the envelope 0.4 sqrt(2) exp(-t/tau) falls to 0.5% of 1.4
    bound = 0.3 * math.log(0.4 * math.sqrt(2) / (0.005 * 1.4))
    assert 0.6 * bound < result["settle_us"] <= bound
    assert result["drift_pct_us"] < 1e-3


def test_loop_step_slow_tail_fails_the_band_or_shows_drift(tmp_path):
    time = time_axis(figures.STEP_END, per_period=200)
    after = np.clip(time - figures.STEP_TIME, 0, None)
    vout = 1.0 + np.where(time > figures.STEP_TIME, 0.4 + 0.08 * np.exp(-after / 4e-6), 0.0)
    write_trace(tmp_path / "loop_step.txt", time, vout)
    result = figures.loop_step(tmp_path)
    assert result["drift_pct_us"] > 0.2
    assert result["settle_us"] > 3


def test_settling_from_input_start(tmp_path):
    time = time_axis(figures.SETTLING_END)
    tau = 0.5e-6
    after = np.clip(time - figures.SETTLING_INPUT_START, 0, None)
    vout = 0.5 * (1 - np.exp(-after / tau)) + 1e-4
    write_trace(tmp_path / "settling.txt", time, vout)
    result = figures.settling(tmp_path)
    assert result["settle_us"] == pytest.approx(tau * math.log(20) * 1e6, rel=0.02)
    assert result["drift_pct_us"] < 1e-3


def test_startup_counts_from_ninety_percent(tmp_path):
    time = np.linspace(0.0, figures.STARTUP_END, 44001)
    vdda = np.clip(time / 10e-6, 0, 1) * 3.3
    tau = 1e-6
    vout = np.where(time > 9e-6, 0.5 * (1 - np.exp(-(time - 9e-6) / tau)), 0.0)
    write_trace(tmp_path / "startup.txt", time, vout, vdda)
    result = figures.startup(tmp_path)
    assert result["settle_us"] == pytest.approx(tau * math.log(20) * 1e6, rel=0.02)
    assert result["drift_pct_us"] < 1e-3


def acquisition_trace(tau):
    time = time_axis(figures.ACQUISITION_END)
    after = np.clip(time - figures.ACQUISITION_INPUT, 0, None)
    return time, 2e-4 + 0.1 * (1 - np.exp(-after / tau))


def entry_time_us(tau):
    # the final reading is the mean of the last window, and the band is 5% of it
    time, vout = acquisition_trace(tau)
    final = vout[time >= figures.ACQUISITION_END - figures.WINDOW].mean()
    return -tau * math.log((2e-4 + 0.1 - 0.95 * final) / 0.1) * 1e6


@pytest.mark.parametrize("tau", [0.5e-6, 1.6e-6])
def test_acquisition_time(tmp_path, tau):
    time, vout = acquisition_trace(tau)
    write_trace(tmp_path / "acquisition_10mhz.txt", time, with_ripple(time, vout, 0.002))
    result = figures.acquisition(tmp_path)
    assert result["acquire_10mhz_us"] == pytest.approx(entry_time_us(tau), rel=0.02)
    assert result["floor_10mhz_mv"] == pytest.approx(0.2, rel=0.01)
    centre = figures.ACQUISITION_END - 0.5 * figures.WINDOW - figures.ACQUISITION_INPUT
    assert result["final_10mhz_mv"] == pytest.approx(0.2 + 100 * (1 - math.exp(-centre / tau)),
                                                     rel=1e-4)
    assert result["drift_pct_us"] < 0.2
    assert "acquire_100mhz_us" not in result


def test_acquisition_not_acquired_leaves_its_time_out(tmp_path):
    # still leaving the floor at the end of the record
    time = time_axis(figures.ACQUISITION_END)
    vout = 2e-4 + 0.02 * np.exp((time - figures.ACQUISITION_END) / 0.5e-6)
    write_trace(tmp_path / "acquisition_10mhz.txt", time, vout)
    result = figures.acquisition(tmp_path)
    assert "acquire_10mhz_us" not in result
    assert result["drift_10mhz_pct_us"] > 0.2
    assert result["drift_pct_us"] > 0.2


def test_acquisition_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(ValueError):
        figures.acquisition(tmp_path)
    (tmp_path / "acquisition_10mhz.txt").write_text(" 0.0 1.0 \n 1e-9 VOUT \n")
    with pytest.raises(ValueError):
        figures.acquisition(tmp_path)


def test_whole_rms_ratio_and_drift(tmp_path):
    time = time_axis(figures.WHOLE_RMS_END, per_period=200)
    for shape, vin_rms, vout in (("sine", 0.1 / math.sqrt(2), 0.5), ("trapezoid", 0.08, 0.5 * 0.08 / (0.1 / math.sqrt(2)) * 1.02)):
        vin = vin_rms * math.sqrt(2) * np.sin(2 * math.pi * figures.IF_FREQUENCY * time)
        write_trace(tmp_path / f"whole_rms_{shape}.txt", time, np.full_like(time, vout), vin)
    result = figures.whole_rms(tmp_path)
    assert result["waveform_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["drift_pct_us"] < 1e-3


def test_main_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError):
        figures.main(["figures", "ripple"])
    assert figures.main(["figures", "nokit"]) == 2
