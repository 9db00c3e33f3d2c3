# ==========================================================================
# figures.py  sign-off figures from the benches' waveforms
# ==========================================================================

import math
import os
import sys
from pathlib import Path

from dorms import measure

IF_FREQUENCY          = 10e6
HF_FREQUENCY          = 100e6
CONFORMANCE_LEVELS_MV = (20, 40, 70, 100, 140, 200)
HF_LEVELS_MV          = (20, 40, 100, 200)
WINDOW                = 1e-6
TRIP_THRESHOLD        = 25e-6
STEP_BAND_PCT         = 0.5
ACQUISITION_BAND_PCT  = 5.0

# Staircases as (level in mV peak, end of its hold in s), in the order the
# decks apply them. Each reading is the last WINDOW of its hold. The hf
# staircase climbs from zero input, its first level starting at HF_INPUT,
# while the bandwidth deck still falls from a 100 mV start.
CONFORMANCE_STAIRCASE = ((20, 8e-6), (40, 11e-6), (70, 13.5e-6),
                         (100, 15.5e-6), (140, 17.5e-6), (200, 19.5e-6))
HF_REFERENCE_END      = 5e-6
HF_INPUT              = 0.5e-6
HF_STAIRCASE          = ((20, 15.5e-6), (40, 19.5e-6), (100, 22.5e-6), (200, 24.5e-6))
BANDWIDTH_STAIRCASE   = ((100, 5e-6), (40, 9e-6), (20, 14e-6), (200, 17e-6))

# single-window benches: end of the record, and input or step times
RIPPLE_END            = 5e-6
SUPPLY_END            = 5e-6
WHOLE_RMS_END         = 8e-6
SETTLING_INPUT_START  = 1e-6
SETTLING_END          = 8e-6
STEP_TIME             = 5e-6
STEP_END              = 12e-6
STARTUP_END           = 22e-6
ACQUISITION_INPUT     = 0.5e-6
ACQUISITION_END       = 12e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_output(folder, name, extra=()):
    time, signals = measure.read_wrdata(folder / name, ["vout", *extra])
    return time, signals


def reading(time, vout, frequency, end, window=WINDOW):
    """Mean and drift of VOUT over the window that ends at end."""
    start = end - window
    return (measure.window_mean(time, vout, frequency, start, end),
            measure.drift_pct_per_us(time, vout, frequency, start, end))


def drift_figures(drifts):
    """Signed drift of each window, and the largest magnitude as the row figure."""
    figures = {f"drift_{name}_pct_us": value for name, value in drifts.items()}
    figures["drift_pct_us"] = abs(measure.largest_magnitude(drifts.values()))
    return figures


def centred_average(time, vout, frequency):
    smooth_time, smooth = measure.period_average(time, vout, frequency)
    return smooth_time - 0.5 / frequency, smooth


def staircase_readings(time, vout, frequency, staircase):
    readings, drifts = [], []
    for _, end in staircase:
        value, drift = reading(time, vout, frequency, end)
        readings.append(value)
        drifts.append(drift)
    return readings, drifts


def hf_staircase(time, vout, frequency, staircase=HF_STAIRCASE):
    """Reading and drift of each level of the 100 MHz staircase, keyed by level."""
    values, drifts = staircase_readings(time, vout, frequency, staircase)
    levels = [level for level, _ in staircase]
    if sorted(levels) != sorted(HF_LEVELS_MV):
        raise ValueError(f"staircase levels {levels} differ from {HF_LEVELS_MV}")
    return dict(zip(levels, values)), dict(zip(levels, drifts))


def errors_against(readings, reference):
    """Error of each level in % of reading, normalised at 100 mV of the reference."""
    if not (reference > 0 and math.isfinite(reference)):
        raise ValueError(f"bad reference reading {reference}")
    for level, value in readings.items():
        if not (value > 0 and math.isfinite(value)):
            raise ValueError(f"bad reading {value} at {level} mV")
    return {level: 100 * (value / level) / (reference / 100) - 100
            for level, value in readings.items()}


def acquire_time(time, vout, frequency, input_start, final_end, final):
    """Time from input_start until the period-averaged VOUT stays in the band of final.

    The record is cut at final_end, where the next level starts.
    """
    keep = time <= final_end * (1 + 1e-9)
    smooth_time, smooth = centred_average(time[keep], vout[keep], frequency)
    return measure.settle_time(smooth_time, smooth, final, ACQUISITION_BAND_PCT, input_start)


def acquisition_figures(time, vout, frequency, input_start, final_end, name):
    """Final reading, zero-input floor and acquisition time of one 20 mV step.

    An input not acquired leaves its time unprinted, so its row fails as not
    measured while the other figures are still judged.
    """
    final, drift = reading(time, vout, frequency, final_end)
    figures = {f"final_{name}_mv": final * 1e3,
               f"floor_{name}_mv": measure.window_mean(time, vout, frequency, 0.0,
                                                       input_start) * 1e3}
    try:
        settle = acquire_time(time, vout, frequency, input_start, final_end, final)
    except ValueError as error:
        print(f"20 mV at {name} not acquired by {final_end * 1e6:g} us: {error}",
              file=sys.stderr)
    else:
        figures[f"acquire_{name}_us"] = settle * 1e6
    return figures, drift


def read_frequency(folder):
    text = (folder / "frequency.txt").read_text().split()
    if len(text) != 1:
        raise ValueError(f"frequency.txt holds {text!r}, not one frequency")
    frequency = float(text[0])
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError(f"bad frequency {frequency}")
    return frequency


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

def conformance(folder):
    time, signals = read_output(folder, "conformance.txt")
    values, drifts = staircase_readings(time, signals["vout"], IF_FREQUENCY, CONFORMANCE_STAIRCASE)
    levels = [level for level, _ in CONFORMANCE_STAIRCASE]
    if sorted(levels) != sorted(CONFORMANCE_LEVELS_MV):
        raise ValueError(f"staircase levels {levels} differ from {CONFORMANCE_LEVELS_MV}")
    readings = dict(zip(levels, values))

    errors = measure.conformance(levels, values)
    upper = [level for level in CONFORMANCE_LEVELS_MV if level >= 40]
    figures = {f"law_error_{level}_pct": errors[level] for level in CONFORMANCE_LEVELS_MV}
    figures["error_40_200_pct"] = abs(measure.worst_abs(errors, upper))
    figures["error_20_pct"] = abs(errors[20])
    gain = measure.gain_error_pct(readings[100], 100)
    figures["gain_signed_pct"] = gain
    figures["gain_error_pct"] = abs(gain)

    # ripple at full scale from the same waveform, so the seeds cost nothing more
    end = dict(CONFORMANCE_STAIRCASE)[200]
    figures["ripple_200_pct"] = measure.ripple_pct(time, signals["vout"], IF_FREQUENCY,
                                                   end - WINDOW, end)
    figures.update(drift_figures({level: drift for level, drift in zip(levels, drifts)}))
    return figures


def hf(folder):
    time, signals = read_output(folder, "hf_10meg.txt")
    reference, reference_drift = reading(time, signals["vout"], IF_FREQUENCY, HF_REFERENCE_END)

    time, signals = read_output(folder, "hf_100meg.txt")
    vout = signals["vout"]
    readings, drifts = hf_staircase(time, vout, HF_FREQUENCY)

    errors = errors_against(readings, reference)
    figures = {f"law_error_100mhz_{level}_pct": errors[level] for level in HF_LEVELS_MV}
    figures["added_error_pct"] = abs(errors[100])
    figures["error_100mhz_40_200_pct"] = abs(measure.worst_abs(errors, (40, 100, 200)))
    figures["error_100mhz_20_pct"] = abs(errors[20])

    # the 20 mV step from zero input is the 100 MHz acquisition
    first, end = HF_STAIRCASE[0]
    if first != 20:
        raise ValueError(f"the staircase starts at {first} mV, not 20 mV")
    acquisition, _ = acquisition_figures(time, vout, HF_FREQUENCY, HF_INPUT, end, "100mhz")
    figures.update(acquisition)

    named = {"10mhz_100": reference_drift}
    named.update({f"100mhz_{level}": drift for level, drift in drifts.items()})
    figures.update(drift_figures(named))
    return figures


def bandwidth(folder):
    frequency = read_frequency(folder)
    time, signals = read_output(folder, "bandwidth.txt")
    readings, drifts = hf_staircase(time, signals["vout"], frequency, BANDWIDTH_STAIRCASE)

    figures = {"frequency_mhz": frequency / 1e6}
    figures.update({f"reading_{level}_mv": 1e3 * readings[level] for level in HF_LEVELS_MV})
    figures.update(drift_figures(drifts))
    return figures


def ripple(folder):
    time, signals = read_output(folder, "ripple.txt")
    vout = signals["vout"]
    start = RIPPLE_END - WINDOW
    figures = {"ripple_pct": measure.ripple_pct(time, vout, IF_FREQUENCY, start, RIPPLE_END)}
    figures.update(drift_figures({"200": reading(time, vout, IF_FREQUENCY, RIPPLE_END)[1]}))
    return figures


def settling(folder):
    time, signals = read_output(folder, "settling.txt")
    vout = signals["vout"]
    final, drift = reading(time, vout, IF_FREQUENCY, SETTLING_END)
    settle = measure.settle_time(time, vout, final, 5.0, SETTLING_INPUT_START)
    figures = {"settle_us": settle * 1e6}
    figures.update(drift_figures({"final": drift}))
    return figures


def loop_step(folder):
    time, signals = read_output(folder, "loop_step.txt")
    vout = signals["vout"]
    initial, initial_drift = reading(time, vout, IF_FREQUENCY, STEP_TIME)
    final, final_drift = reading(time, vout, IF_FREQUENCY, STEP_END)
    smooth_time, smooth = centred_average(time, vout, IF_FREQUENCY)
    figures = {
        "overshoot_pct": measure.overshoot_pct(smooth_time, smooth, initial, final, STEP_TIME),
        "settle_us": measure.settle_time(smooth_time, smooth, final, STEP_BAND_PCT, STEP_TIME) * 1e6,
    }
    figures.update(drift_figures({"initial": initial_drift, "final": final_drift}))
    return figures


def supply(folder):
    time, signals = read_output(folder, "supply.txt", ["idda", "iddd"])
    current = signals["idda"] + signals["iddd"]
    start = SUPPLY_END - WINDOW
    figures = {"idd_ma": measure.window_mean(time, current, IF_FREQUENCY, start, SUPPLY_END) * 1e3}
    figures.update(drift_figures({"200": reading(time, signals["vout"], IF_FREQUENCY, SUPPLY_END)[1]}))
    return figures


def startup(folder):
    time, signals = read_output(folder, "startup.txt", ["vdda"])
    vdda = signals["vdda"]
    ramp_end = measure.first_crossing(time, vdda, 0.9 * vdda[-1])
    final, drift = reading(time, signals["vout"], IF_FREQUENCY, STARTUP_END)
    settle = measure.settle_time(time, signals["vout"], final, 5.0, ramp_end)
    figures = {"settle_us": settle * 1e6}
    figures.update(drift_figures({"final": drift}))
    return figures


def whole_rms(folder):
    readings = {}
    input_rms = {}
    drifts = {}
    for shape in ("sine", "trapezoid"):
        time, signals = read_output(folder, f"whole_rms_{shape}.txt", ["vin"])
        readings[shape], drifts[shape] = reading(time, signals["vout"], IF_FREQUENCY, WHOLE_RMS_END)
        input_rms[shape] = measure.rms(time, signals["vin"], IF_FREQUENCY,
                                       WHOLE_RMS_END - WINDOW, WHOLE_RMS_END)
    ratio = (readings["trapezoid"] / readings["sine"]) / (input_rms["trapezoid"] / input_rms["sine"])
    figures = {"waveform_error_pct": abs(100 * (ratio - 1))}
    figures.update(drift_figures(drifts))
    return figures


def acquisition(folder):
    time, signals = read_output(folder, "acquisition_10mhz.txt")
    figures, drift = acquisition_figures(time, signals["vout"], IF_FREQUENCY, ACQUISITION_INPUT,
                                         ACQUISITION_END, "10mhz")
    figures.update(drift_figures({"10mhz": drift}))
    return figures


def trip(folder):
    text = (folder / "trip.txt").read_text().split()
    if len(text) != 1:
        raise ValueError(f"trip.txt holds {text!r}, not one current")
    itest_trip = float(text[0]) * 1e-6
    error = measure.trip_error_pct(itest_trip, TRIP_THRESHOLD)
    return {"itest_trip_ua": itest_trip * 1e6, "trip_signed_pct": error,
            "trip_error_pct": measure.worst_trip_abs([error])}


BENCHES = {
    "conformance": conformance,
    "hf": hf,
    "ripple": ripple,
    "settling": settling,
    "loop_step": loop_step,
    "supply": supply,
    "startup": startup,
    "whole_rms": whole_rms,
    "trip": trip,
    "acquisition": acquisition,
    "bandwidth": bandwidth,
}


def print_figures(figures):
    """Print each figure as 'name = value', the form the sign-off reads."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m dorms.figures {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    print_figures(BENCHES[argv[1]](run_folder()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
