# ==========================================================================
# records.py  model records of the detector outside the sign-off
# ==========================================================================

import argparse
import json
import math
import sys
import textwrap
import time
from fractions import Fraction
from pathlib import Path

import numpy as np

from dorms import model

RUN_FOLDER        = Path("build/signoff/dorms")
OUTPUT_FOLDER     = Path("build/records")
CORNERS           = ("tt", "slow", "fast")
IF_FREQUENCY      = 10e6
HF_FREQUENCY      = 100e6

# crest-factor sweep
CREST_FACTORS     = (1, 1.5, 2, 3, 4)
CREST_CARRIERS    = (("square", IF_FREQUENCY), ("sine", IF_FREQUENCY), ("sine", HF_FREQUENCY))
CREST_RMS_V       = 0.1 / math.sqrt(2)
ENVELOPE_HZ       = (0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 5e6, 10e6)
ENVELOPE_SPREAD   = 1.5
WARM_UP_S         = 6e-6
WINDOW_S          = 2e-6

# conformance map and frequency response
MAP_LEVELS_V      = (0.01, 0.02, 0.04, 0.07, 0.1, 0.14, 0.2, 0.25)
MAP_HZ            = (10e6, 20e6, 50e6, 100e6)
LIMITS_PCT        = ((0.04, 0.2, 5.0), (0.02, 0.02, 10.0))
RESPONSE_LEVELS_V = (0.02, 0.1, 0.2)
RESPONSE_HZ       = (10e6, 15e6, 20e6, 30e6, 50e6, 70e6, 100e6, 150e6, 200e6, 300e6)

# settling and AM response
STEP_LEVELS_V     = (0.02, 0.05, 0.1, 0.2)
STEP_SIZE         = 0.1
SETTLE_BAND       = 0.005
STEP_RECORD_S     = 20e-6
MODULATION_DEPTH  = 0.02
MODULATION_IF_HZ  = (10e3, 20e3, 30e3, 50e3, 70e3, 100e3, 150e3, 200e3, 300e3, 500e3,
                     700e3, 1e6, 1.5e6, 2e6, 2.5e6)
MODULATION_HF_HZ  = (200e3, 300e3, 500e3, 700e3, 1e6, 1.5e6, 2e6, 3e6, 5e6, 7e6, 10e6)

# AGC loop
AGC_SLOPE_DB_V    = 50.0
AGC_GAIN_DB       = 30.0
AGC_CONTROL_V     = 0.5
AGC_STEP_DB       = 6.0
AGC_LEVELS_V      = (0.02, 0.05, 0.1, 0.2)
AGC_RECORD_S      = 60e-6
AGC_SHARE         = 0.2
AGC_BANDS_DB      = (1.0, 0.1)
AGC_TRACE_CYCLES  = 10
LONGEST_STEP_S    = model.LONGEST_STEP_S

LIMITATIONS = ("The model averages the squarer's output over each carrier cycle after the SQIN "
               "node has settled to it, with the node's lag from its charge and the squarer's "
               "conductance. At 10 MHz it agrees with the transistors within 0.14 to 0.37 % of "
               "reading at 200 mV peak and within 1.0 to 1.7 % at 20 mV peak. At 100 MHz and "
               "100 mV peak it reads 1.9 to 2.9 points above the transistors, and at 20 mV "
               "about 15 points above. Its transconductor response covers 1 MHz to 1 GHz, and "
               "each table against Ib is held at its end value beyond 3.5 to 200 uA.")
STEPPING    = ("Transients split each carrier cycle into steps of at most "
               f"{LONGEST_STEP_S * 1e9:g} ns, each the model's own step, which keeps the 63 % "
               "time of a small step within 5 % and burst readings within 1 point of a fine "
               "integration. One step a cycle would shorten that time by 15 to 34 % at 10 MHz.")


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------

def parameter_folder(run, corner):
    return Path(run) / "spec" / "model" / corner


def load_corner(run, corner):
    path = parameter_folder(run, corner) / "parameters.json"
    if not path.is_file():
        raise FileNotFoundError(f"no model parameters at {path}: run the model bench at {corner}")
    return model.load(path)


# --------------------------------------------------------------------------
# Loop stepping, one row a run
# --------------------------------------------------------------------------

def envelope_runs(envelopes, frequency, parameters, diodes=None, carrier="sine",
                  substeps=None):
    """model.envelope_response of several envelopes at once, each of its own length."""
    envelopes = [np.asarray(envelope, dtype=float) for envelope in envelopes]
    order = sorted(range(len(envelopes)), key=lambda index: -len(envelopes[index]))
    lengths = np.array([len(envelopes[index]) for index in order])
    if diodes is None:
        diodes = model.settled_diode(np.array([envelope[0] for envelope in envelopes]),
                                     frequency, parameters, carrier)
    diodes = np.broadcast_to(np.asarray(diodes, dtype=float), (len(envelopes),))

    # longest first, so the runs still going are always the leading rows
    peaks = np.zeros((len(order), lengths[0]))
    for row, index in enumerate(order):
        peaks[row, :lengths[row]] = envelopes[index]
    detector = model.Loop(diodes[order], frequency, parameters, carrier, substeps)
    traces = np.empty_like(peaks)
    for cycle in range(lengths[0]):
        rows = int(np.sum(lengths > cycle))
        traces[:rows, cycle] = detector.step(peaks[:rows, cycle], rows)

    runs = [None] * len(envelopes)
    for row, index in enumerate(order):
        runs[index] = traces[row, :lengths[row]]
    return runs


# --------------------------------------------------------------------------
# Crest-factor sweep
# --------------------------------------------------------------------------

def duty(crest_factor, carrier):
    """Duty of a gated carrier at crest_factor: 1/CF^2 for a square, 2/CF^2 for a sine."""
    peak_over_rms = {"square": 1, "sine": 2}[carrier]
    value = peak_over_rms / Fraction(crest_factor).limit_denominator(1000) ** 2
    if value > 1:
        raise ValueError(f"a gated {carrier} cannot reach crest factor {crest_factor}")
    return value


def burst_shapes(crest_factor, carrier, frequency, targets=ENVELOPE_HZ):
    """(cycles on, cycles a period) of whole-cycle bursts near each target envelope frequency."""
    fraction = duty(crest_factor, carrier)
    if fraction == 1:
        return [(1, 1)]
    shapes = []
    for target in targets:
        multiple = max(1, round(frequency / target / fraction.denominator))
        shape = (multiple * fraction.numerator, multiple * fraction.denominator)
        envelope = frequency / shape[1]
        if abs(math.log(envelope / target)) < math.log(ENVELOPE_SPREAD) and shape not in shapes:
            shapes.append(shape)
    return shapes


def crest_factor_errors(bursts, carrier, frequency, parameters, rms_volts=CREST_RMS_V):
    """Error in % of the mean reading of each burst against a steady sine of the same RMS.

    bursts holds (crest factor, cycles on, cycles a period). Every run starts
    from the loop settled on that sine, warms up over whole envelope periods
    for WARM_UP_S, and is averaged over whole periods spanning WINDOW_S or more.
    """
    envelopes, windows = [], []
    for crest_factor, on, period in bursts:
        warm = math.ceil(WARM_UP_S * frequency / period)
        window = max(1, math.ceil(WINDOW_S * frequency / period))
        envelopes.append(model.burst(on, period, warm + window) * rms_volts * crest_factor)
        windows.append(window * period)
    start = model.settled_diode(rms_volts * math.sqrt(2), frequency, parameters)
    steady = model.output_volts(start, parameters)
    traces = envelope_runs(envelopes, frequency, parameters, start, carrier)
    return [100 * (float(np.mean(trace[-window:])) / steady - 1)
            for trace, window in zip(traces, windows)]


# --------------------------------------------------------------------------
# Settling and AM response
# --------------------------------------------------------------------------

def step_times(levels, frequency, parameters, step=STEP_SIZE, record_s=STEP_RECORD_S):
    """63 % time and time into SETTLE_BAND of the final reading after a step of levels by step."""
    levels = np.asarray(levels, dtype=float)
    cycles = round(record_s * frequency)
    start = model.settled_diode(levels, frequency, parameters)
    initial = model.output_volts(start, parameters)
    final = model.reading(levels * (1 + step), frequency, parameters)
    traces = envelope_runs([np.full(cycles, level * (1 + step)) for level in levels],
                           frequency, parameters, start)

    results = []
    for trace, before, after in zip(traces, initial, final):
        times = np.arange(cycles + 1) / frequency
        values = np.concatenate([[before], trace])
        if abs(values[-1] / after - 1) > SETTLE_BAND / 10:
            raise ValueError(f"step from {before:.4g} V not settled in {record_s * 1e6:g} us")
        share = (values - before) / (after - before)
        rise = interpolated_crossing(times, share, 0.632)
        outside = np.nonzero(np.abs(values / after - 1) > SETTLE_BAND)[0]
        settle = 0.0
        if len(outside):
            last = outside[-1]
            edge = after * (1 + math.copysign(SETTLE_BAND, values[last] - after))
            settle = interpolated_crossing(times[last:last + 2], values[last:last + 2], edge)
        results.append({"tau_s": rise, "settle_s": settle, "initial_v": before, "final_v": after})
    return results


def interpolated_crossing(times, values, level):
    """First time at which values pass level, by linear interpolation."""
    above = (values - level) >= 0
    crossings = np.nonzero(above != above[0])[0]
    if not len(crossings):
        raise ValueError(f"no crossing of {level:g}")
    index = crossings[0]
    ratio = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(times[index - 1] + ratio * (times[index] - times[index - 1]))


def am_transfer(levels, frequency, modulation_hz, parameters, depth=MODULATION_DEPTH):
    """VOUT's modulation over the input's, complex, one row a level and a column a frequency.

    The input envelope is sampled at the middle of each carrier cycle and
    VOUT at its end. A constant and the modulation frequency's cosine and
    sine are fitted to VOUT over whole modulation periods spanning at least
    WINDOW_S after WARM_UP_S.
    """
    period = 1 / frequency
    warm = math.ceil(WARM_UP_S * frequency)
    envelopes, windows = [], []
    for level in levels:
        for modulation in modulation_hz:
            periods = max(1, math.ceil(WINDOW_S * modulation))
            window = math.ceil(periods * frequency / modulation)
            middle = (np.arange(warm + window) + 0.5) * period
            envelopes.append(level * (1 + depth * np.sin(2 * math.pi * modulation * middle)))
            windows.append(window)
    traces = envelope_runs(envelopes, frequency, parameters)

    transfers = []
    for (trace, window), modulation in zip(zip(traces, windows),
                                           list(modulation_hz) * len(levels)):
        ends = (np.arange(len(trace) - window, len(trace)) + 1) * period
        phase = 2 * math.pi * modulation * ends
        basis = np.column_stack([np.ones(window), np.cos(phase), np.sin(phase)])
        constant, cosine, sine = np.linalg.lstsq(basis, trace[-window:], rcond=None)[0]
        transfers.append(complex(sine, cosine) / (constant * depth))
    return np.array(transfers).reshape(len(levels), len(modulation_hz))


def falling_through(frequencies, values, level, what):
    """First frequency at which values fall below level, interpolated in log f.

    Returns it with the index above it and the interpolation's share, so
    another quantity can be read at the same point.
    """
    values = np.asarray(values, dtype=float)
    below = np.nonzero(values < level)[0]
    if not len(below) or below[0] == 0:
        raise ValueError(f"{what} does not fall through {level:g} between "
                         f"{frequencies[0]:g} and {frequencies[-1]:g} Hz")
    index = below[0]
    share = (values[index - 1] - level) / (values[index - 1] - values[index])
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    return math.exp(low + share * (high - low)), index, share


def corner_frequency(frequencies, magnitudes, drop_db=3.0):
    """Frequency at which magnitudes first fall drop_db below the first."""
    relative = 20 * np.log10(np.asarray(magnitudes) / magnitudes[0])
    return falling_through(frequencies, relative, -drop_db, "AM transfer")[0]


def am_sweeps(levels, parameters):
    """AM transfer at both carriers, and the -3 dB frequency of each level at 10 MHz."""
    low = am_transfer(levels, IF_FREQUENCY, MODULATION_IF_HZ, parameters)
    high = am_transfer(levels, HF_FREQUENCY, MODULATION_HF_HZ, parameters)
    corners = [corner_frequency(MODULATION_IF_HZ, np.abs(row)) for row in low]
    return low, high, corners


# --------------------------------------------------------------------------
# AGC loop
# --------------------------------------------------------------------------

def agc_gain_db(control_volts):
    return AGC_GAIN_DB - AGC_SLOPE_DB_V * control_volts


def agc_steps(levels, steps_db, frequency, parameters, integrator_s, record_s=AGC_RECORD_S):
    """Level at the detector against its setpoint in dB, each cycle after an input step.

    A dB-linear amplifier ahead of the detector is steered by Vc, which
    integrates VOUT - Vset over integrator_s. Each row starts settled at its
    level with Vc at AGC_CONTROL_V, and its input steps by steps_db at 0.
    """
    levels = np.asarray(levels, dtype=float)
    start = model.settled_diode(levels, frequency, parameters)
    setpoints = model.output_volts(start, parameters)
    source = (levels / 10 ** (agc_gain_db(AGC_CONTROL_V) / 20)
              * 10 ** (np.asarray(steps_db, dtype=float) / 20))
    control = np.full(len(levels), AGC_CONTROL_V)
    detector = model.Loop(start, frequency, parameters)

    cycles = round(record_s * frequency)
    errors = np.empty((len(levels), cycles))
    for cycle in range(cycles):
        peaks = source * 10 ** (agc_gain_db(control) / 20)
        errors[:, cycle] = 20 * np.log10(peaks / levels)
        vout = detector.step(peaks)
        control = control + (vout - setpoints) / integrator_s / frequency
    return errors, setpoints


def agc_figures(errors_db, frequency, bands_db=AGC_BANDS_DB):
    """Settling time into each band and overshoot past the setpoint, both in dB."""
    if abs(errors_db[-1]) > min(bands_db) / 10:
        raise ValueError(f"AGC loop not settled: {errors_db[-1]:.3g} dB at the end of the record")
    times = np.arange(len(errors_db)) / frequency
    settle = []
    for band in bands_db:
        outside = np.nonzero(np.abs(errors_db) > band)[0]
        settle.append(float(times[outside[-1] + 1]) if len(outside) else 0.0)
    overshoot = max(0.0, float(np.max(-math.copysign(1, errors_db[0]) * errors_db)))
    return settle, overshoot


def loop_gain(modulation_hz, transfer, setpoint_volts, integrator_s, frequency):
    """Open-loop gain of the AGC loop from the detector's AM transfer.

    The loop steps once a carrier cycle, which adds one cycle of delay.
    """
    omega = 2 * math.pi * np.asarray(modulation_hz)
    slope = AGC_SLOPE_DB_V * math.log(10) / 20
    return (slope * setpoint_volts * np.asarray(transfer) / (1j * omega * integrator_s)
            * np.exp(-1j * omega / frequency))


def crossover(modulation_hz, gain):
    """Unity-gain frequency and phase margin in degrees."""
    phase = np.unwrap(np.angle(gain))
    unity, index, share = falling_through(modulation_hz, np.log(np.abs(gain)), 0.0, "loop gain")
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return unity, 180 + math.degrees(angle)


def margin_limit(modulation_hz, transfer, frequency, margin_deg=45.0):
    """Highest crossover at which the loop keeps margin_deg, whatever its integrator."""
    omega = 2 * np.pi * np.asarray(modulation_hz)
    lag = np.unwrap(np.angle(np.asarray(transfer) * np.exp(-1j * omega / frequency)))
    return falling_through(modulation_hz, 90 + np.degrees(lag), margin_deg, "phase margin")[0]


def integrator_time(transfer, setpoint_volts, share=AGC_SHARE):
    """Integrator time constant that crosses over at share of the AM corner of transfer.

    transfer is the detector's AM transfer at 10 MHz over MODULATION_IF_HZ,
    and the result is rounded to two digits.
    """
    target = share * corner_frequency(MODULATION_IF_HZ, np.abs(transfer))
    magnitude = np.interp(math.log(target), np.log(MODULATION_IF_HZ), np.abs(transfer))
    exact = (AGC_SLOPE_DB_V * math.log(10) / 20 * setpoint_volts * magnitude
             / (2 * math.pi * target))
    return float(f"{exact:.2g}")


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def table(headings, rows):
    """Columns right-aligned to their widest entry."""
    cells = [list(headings)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headings))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def paragraph(text):
    return textwrap.fill(text, width=92)


def heading(run, corner):
    return f"{corner} corner, model, parameters of {parameter_folder(run, corner)}"


def megahertz(value):
    return f"{value / 1e6:.4g}"


def within_limits(level, error):
    """Conformance entry, in parentheses outside the specified range and marked x if missed."""
    for low, high, limit in LIMITS_PCT:
        if low - 1e-9 <= level <= high + 1e-9:
            return f"{error:.2f}" + ("  " if abs(error) <= limit else " x")
    return f"({error:.2f})"


# --------------------------------------------------------------------------
# Records
# --------------------------------------------------------------------------

def crest_factor_record(run, corners):
    lines = [paragraph(
        f"Crest-factor error of gated carriers at {CREST_RMS_V * 1e3:.1f} mV rms, in % of the "
        "reading of a steady sine of the same RMS at the same carrier frequency. A square "
        "carrier gated at duty D has a crest factor of sqrt(1/D) and a sine one of sqrt(2/D). "
        "Bursts are whole carrier cycles, so each crest factor reaches only the envelope "
        "frequencies listed. Crest factor 1 is the steady square. The time constant tau is the "
        "63 % time of a 10 % step at 100 mV peak and the carrier's frequency, and T/tau is the "
        "envelope period over it. During the gaps Ib falls below the tables' range, where the "
        "model holds their end values.")]
    data = {}
    for corner in corners:
        p = load_corner(run, corner)
        taus = {frequency: step_times([CREST_RMS_V * math.sqrt(2)], frequency, p)[0]["tau_s"]
                for frequency in (IF_FREQUENCY, HF_FREQUENCY)}
        rows, entries = [], []
        for carrier, frequency in CREST_CARRIERS:
            bursts = [(crest, on, period) for crest in CREST_FACTORS
                      if carrier == "square" or crest >= math.sqrt(2)
                      for on, period in burst_shapes(crest, carrier, frequency)]
            errors = crest_factor_errors(bursts, carrier, frequency, p)
            for (crest, on, period), error in zip(bursts, errors):
                envelope = frequency / period
                steady = on == period
                rows.append([f"{carrier} {frequency / 1e6:g} MHz", f"{crest:g}", f"{on}/{period}",
                             "steady" if steady else megahertz(envelope),
                             "-" if steady else f"{1 / envelope / taus[frequency]:.3g}",
                             f"{error:.2f}"])
                entries.append({"carrier": carrier, "frequency": frequency, "crest": crest,
                                "on": on, "period": period, "envelope_hz": envelope,
                                "error_pct": error})
        stretch = next(entry["error_pct"] for entry in entries
                       if (entry["carrier"], entry["frequency"], entry["crest"], entry["on"],
                           entry["period"]) == ("sine", IF_FREQUENCY, 3, 2, 9))
        lines += ["", heading(run, corner),
                  f"tau {taus[IF_FREQUENCY] * 1e6:.3f} us at 10 MHz, "
                  f"{taus[HF_FREQUENCY] * 1e6:.3f} us at 100 MHz", "",
                  table(["carrier", "crest factor", "cycles on", "envelope MHz", "T/tau",
                         "error %"], rows), "",
                  paragraph(f"Crest factor 3 as the model bench applies it (10 MHz sine, bursts "
                            f"of 2 cycles in 9) reads {stretch:.2f} %, against the "
                            "specification's stretch limit of 5 %.")]
        data[corner] = {"tau_s": {str(key): value for key, value in taus.items()},
                        "entries": entries}
    return lines, data


def conformance_record(run, corners):
    lines = [paragraph(
        "Conformance error in % of reading, normalised at 100 mV peak and 10 MHz of the same "
        "corner. The specification's limits are 5 % from 40 to 200 mV peak and 10 % at 20 mV "
        "peak. An entry marked x misses its limit, and an entry in parentheses lies outside "
        "the specified range.")]
    data = {}
    for corner in corners:
        p = load_corner(run, corner)
        reference = model.reading(model.NORMALISATION_V, IF_FREQUENCY, p)
        columns = {frequency: model.conformance_errors(MAP_LEVELS_V, frequency, p, reference)
                   for frequency in MAP_HZ}
        rows = [[f"{level * 1e3:g}"] + [within_limits(level, columns[frequency][level])
                                        for frequency in MAP_HZ]
                for level in MAP_LEVELS_V]
        lines += ["", heading(run, corner), "",
                  table(["mV peak"] + [f"{frequency / 1e6:g} MHz" for frequency in MAP_HZ], rows)]
        data[corner] = {str(frequency): [columns[frequency][level] for level in MAP_LEVELS_V]
                        for frequency in MAP_HZ}
    return lines, {"levels_v": MAP_LEVELS_V, "corners": data}


def frequency_record(run, corners):
    lines = [paragraph(
        "Reading against carrier frequency in % of the reading at 10 MHz and the same level.")]
    data = {}
    for corner in corners:
        p = load_corner(run, corner)
        columns = []
        for level in RESPONSE_LEVELS_V:
            values = [model.reading(level, frequency, p) for frequency in RESPONSE_HZ]
            columns.append([100 * (value / values[0] - 1) for value in values])
        rows = [[f"{frequency / 1e6:g}"] + [f"{column[index]:.2f}" for column in columns]
                for index, frequency in enumerate(RESPONSE_HZ)]
        lines += ["", heading(run, corner), "",
                  table(["MHz"] + [f"{level * 1e3:g} mV %" for level in RESPONSE_LEVELS_V], rows)]
        data[corner] = {f"{level:g}": column for level, column in zip(RESPONSE_LEVELS_V, columns)}
    return lines, {"frequencies_hz": RESPONSE_HZ, "corners": data}


def settling_record(run, corners):
    lines = [paragraph(
        f"Response of VOUT to a {STEP_SIZE * 100:g} % level step at 10 MHz: 63 % time and time "
        f"until VOUT stays within {SETTLE_BAND * 100:g} % of its final reading. AM transfer: a "
        f"carrier with {MODULATION_DEPTH * 100:g} % sinusoidal amplitude modulation, VOUT's "
        "modulation depth over the input's in dB. The model averages over each carrier cycle, "
        "so the 10 MHz carrier is swept to 2.5 MHz (four cycles a modulation period), and a "
        "100 MHz carrier is swept to 10 MHz beside it. The -3 dB frequency is that of the "
        "10 MHz carrier against its 10 kHz value. At 100 MHz and 20 mV the front end's gain "
        "rises with Ib, so the reading expands with level and the transfer at low modulation "
        "frequencies lies above 0 dB.")]
    data = {}
    for corner in corners:
        p = load_corner(run, corner)
        steps = step_times(STEP_LEVELS_V, IF_FREQUENCY, p)
        low, high, corners_hz = am_sweeps(STEP_LEVELS_V, p)
        step_rows = [[f"{level * 1e3:g}", f"{step['initial_v']:.4f}",
                      f"{step['tau_s'] * 1e6:.3f}", f"{step['settle_s'] * 1e6:.3f}",
                      f"{corner_hz / 1e3:.0f}"]
                     for level, step, corner_hz in zip(STEP_LEVELS_V, steps, corners_hz)]
        sweep = sorted(set(MODULATION_IF_HZ) | set(MODULATION_HF_HZ))
        am_rows = []
        for modulation in sweep:
            row = [f"{modulation / 1e3:g}"]
            for index in range(len(STEP_LEVELS_V)):
                for frequencies, values in ((MODULATION_IF_HZ, low), (MODULATION_HF_HZ, high)):
                    if modulation in frequencies:
                        transfer = values[index][frequencies.index(modulation)]
                        row.append(f"{20 * math.log10(abs(transfer)):.2f}")
                    else:
                        row.append("")
            am_rows.append(row)
        am_headings = ["fm kHz"] + [f"{level * 1e3:g} mV {carrier}"
                                    for level in STEP_LEVELS_V for carrier in ("10M", "100M")]
        lines += ["", heading(run, corner), "",
                  table(["mV peak", "VOUT V", "63 % us", "0.5 % us", "AM -3 dB kHz"], step_rows),
                  "", "AM transfer in dB, 10 and 100 MHz carriers", "",
                  table(am_headings, am_rows)]
        data[corner] = {"steps": steps, "am_corner_hz": corners_hz,
                        "am_if_db": (20 * np.log10(np.abs(low))).tolist(),
                        "am_if_deg": np.degrees(np.angle(low)).tolist(),
                        "am_hf_db": (20 * np.log10(np.abs(high))).tolist()}
    return lines, {"levels_v": STEP_LEVELS_V, "if_hz": MODULATION_IF_HZ,
                   "hf_hz": MODULATION_HF_HZ, "corners": data}


def agc_record(run, corners):
    transfers = {corner: am_transfer(AGC_LEVELS_V, IF_FREQUENCY, MODULATION_IF_HZ,
                                     load_corner(run, corner))
                 for corner in dict.fromkeys(["tt", *corners])}
    middle = AGC_LEVELS_V.index(0.1)
    integrator = integrator_time(transfers["tt"][middle],
                                 model.reading(0.1, IF_FREQUENCY, load_corner(run, "tt")))
    lines = [paragraph(
        f"AGC loop around the detector at 10 MHz: a dB-linear amplifier of {AGC_GAIN_DB:g} dB "
        f"- {AGC_SLOPE_DB_V:g} dB/V x Vc ahead of it, and an integrator Vc' = (VOUT - Vset) / "
        f"tau_i with tau_i = {integrator * 1e6:.3g} us at every corner, which puts the "
        "crossover at a fifth of the detector's AM -3 dB frequency at 100 mV peak at tt. Vset "
        "is the corner's reading of the setpoint level. The amplifier's gain is updated once a "
        "carrier cycle. The unity-gain frequency and phase margin follow "
        "from the integrator and the detector's AM transfer at the setpoint, and the 45 degree "
        "limit is the highest crossover that any tau_i could give with 45 degrees of margin. "
        f"The steps are {AGC_STEP_DB:g} dB of the input, up and down, read as the level at the "
        "detector against its setpoint.")]
    data = {"integrator_s": integrator, "levels_v": AGC_LEVELS_V,
            "trace_step_s": AGC_TRACE_CYCLES / IF_FREQUENCY, "corners": {}}
    for corner in corners:
        p = load_corner(run, corner)
        transfer = transfers[corner]
        levels = [level for level in AGC_LEVELS_V for _ in (1, -1)]
        steps = [sign * AGC_STEP_DB for _ in AGC_LEVELS_V for sign in (1, -1)]
        errors, setpoints = agc_steps(levels, steps, IF_FREQUENCY, p, integrator)

        loop_rows, step_rows, entries = [], [], []
        for index, level in enumerate(AGC_LEVELS_V):
            setpoint = setpoints[2 * index]
            unity, margin = crossover(MODULATION_IF_HZ, loop_gain(
                MODULATION_IF_HZ, transfer[index], setpoint, integrator, IF_FREQUENCY))
            am_corner = corner_frequency(MODULATION_IF_HZ, np.abs(transfer[index]))
            limit = margin_limit(MODULATION_IF_HZ, transfer[index], IF_FREQUENCY)
            loop_rows.append([f"{level * 1e3:g}", f"{setpoint:.4f}", f"{am_corner / 1e3:.0f}",
                              f"{unity / 1e3:.1f}", f"{margin:.1f}", f"{limit / 1e3:.0f}"])
            entry = {"level_v": level, "setpoint_v": setpoint, "am_corner_hz": am_corner,
                     "unity_hz": unity, "margin_deg": margin, "limit_hz": limit}
            for offset, step in enumerate((AGC_STEP_DB, -AGC_STEP_DB)):
                settle, overshoot = agc_figures(errors[2 * index + offset], IF_FREQUENCY)
                step_rows.append([f"{level * 1e3:g}", f"{step:+g}",
                                  *(f"{value * 1e6:.2f}" for value in settle),
                                  f"{overshoot:.3f}"])
                entry["up" if step > 0 else "down"] = {"settle_s": settle,
                                                       "overshoot_db": overshoot}
            entries.append(entry)
        lines += ["", heading(run, corner), "",
                  table(["mV peak", "Vset V", "AM -3 dB kHz", "unity kHz", "margin deg",
                         "45 deg limit kHz"], loop_rows), "",
                  table(["mV peak", "step dB", "to 1 dB us", "to 0.1 dB us", "overshoot dB"],
                        step_rows)]
        data["corners"][corner] = {"entries": entries,
                                   "errors_db": errors[:, ::AGC_TRACE_CYCLES].tolist()}

    if "tt" in data["corners"]:
        lines += ["", paragraph(application_note(data["corners"]["tt"]["entries"], integrator))]
    return lines, data


def application_note(entries, integrator):
    """Loop bandwidth that the detector allows, from the tt entries."""
    by_level = {round(entry["level_v"] * 1e3): entry for entry in entries}
    low, middle, high = by_level[20], by_level[100], by_level[200]
    largest = max(middle["up"]["overshoot_db"], middle["down"]["overshoot_db"])
    overshoot = ("without overshoot" if largest < 0.005
                 else f"with an overshoot of {largest:.2f} dB or less")
    return (
        f"At 100 mV peak the detector's AM response falls 3 dB at "
        f"{middle['am_corner_hz'] / 1e3:.0f} kHz (tt), set by the loop's own averaging time "
        "and the output filter. An AGC loop can therefore cross over at about a fifth of that, "
        f"{middle['unity_hz'] / 1e3:.0f} kHz with tau_i = {integrator * 1e6:.3g} us, and keeps "
        f"{middle['margin_deg']:.0f} degrees of phase margin. Its 6 dB steps settle into "
        f"0.1 dB within {middle['up']['settle_s'][1] * 1e6:.1f} us (up) and "
        f"{middle['down']['settle_s'][1] * 1e6:.1f} us (down), {overshoot}. "
        "With 45 degrees of margin a loop can cross over at no more than about "
        f"{middle['limit_hz'] / 1e3:.0f} kHz at 100 mV. VOUT is linear in the input amplitude "
        "while the amplifier is linear in dB, so the loop gain is proportional to Vset, and "
        f"one tau_i gives {low['unity_hz'] / 1e3:.0f} kHz at 20 mV and "
        f"{high['unity_hz'] / 1e3:.0f} kHz at 200 mV. The detector's AM corner rises less "
        f"with level, from {low['am_corner_hz'] / 1e3:.0f} to "
        f"{high['am_corner_hz'] / 1e3:.0f} kHz, so the margin falls to "
        f"{high['margin_deg']:.0f} degrees at 200 mV. The integrator is therefore chosen for "
        "the highest setpoint in use, and the loop is slower in proportion below it. A "
        "downward step settles more slowly than an upward one, because its "
        "error VOUT - Vset starts at half of Vset instead of Vset.")


RECORDS = {"crest_factor": ("Crest-factor sweep", crest_factor_record, True),
           "conformance":  ("Conformance map", conformance_record, False),
           "frequency":    ("Frequency response", frequency_record, False),
           "settling":     ("Settling and AM response", settling_record, True),
           "agc":          ("AGC loop", agc_record, True)}


def write_record(name, run, corners, output):
    title, record, stepped = RECORDS[name]
    started = time.process_time()
    output.mkdir(parents=True, exist_ok=True)
    text = output / f"{name}.txt"
    try:
        lines, data = record(run, corners)
    except (OSError, ValueError) as error:
        text.write_text(f"{title}, model\n\nFAILED: {error}\n")
        (output / f"{name}.json").unlink(missing_ok=True)
        raise
    elapsed = time.process_time() - started
    caveats = [paragraph(LIMITATIONS)] + ([paragraph(STEPPING)] if stepped else [])
    lines = [f"{title}, model", "", *lines, "", "\n\n".join(caveats), "",
             f"CPU time {elapsed:.1f} s"]
    text.write_text("\n".join(lines) + "\n")
    (output / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")
    return text


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dorms.records")
    parser.add_argument("name", choices=sorted(RECORDS))
    parser.add_argument("--run", type=Path, default=RUN_FOLDER)
    parser.add_argument("--out", type=Path, default=OUTPUT_FOLDER)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        path = write_record(arguments.name, arguments.run, arguments.corners, arguments.out)
    except (OSError, ValueError) as error:
        print(f"record {arguments.name} failed: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {path.read_text().splitlines()[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
