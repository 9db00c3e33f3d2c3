# ==========================================================================
# servo_loop.py  servo loop gain, phase margin and step figures
# ==========================================================================

import math
import sys
from pathlib import Path

import numpy as np

from dorms import figures, measure

# deck file tags and figure suffixes of the four operating points
LEVELS       = (("100", ""), ("0", "_zero"), ("20", "_20mv"), ("200", "_200mv"))

# step transient of servo.sp at zero input
STEP_TIME    = 20e-6
STEP_END     = 100e-6
STEP_WINDOW  = 10e-6
OVERSHOOT_RESOLUTION_PCT = 0.1


# --------------------------------------------------------------------------
# Loop gain
# --------------------------------------------------------------------------

def read_complex(path):
    """Frequency and complex values of a one-vector AC wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise ValueError(f"{path} holds {table.shape}, not (frequency, real, imaginary) rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequency is not positive and increasing")
    return frequency, table[:, 1] + 1j * table[:, 2]


def combined_gain(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios at one cut.

    Each ratio alone is off by the impedance ratio r of the cut, Tv = T(1 + r) + r and
    Ti = T(1 + 1/r) + 1/r. Their combination removes r.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise ValueError("voltage and current ratios differ in length")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Unity crossover, phase margin and low-frequency gain in dB of a loop gain T.

    T is the gain that returns around the loop with the sign of negative feedback taken
    out, so its phase starts between zero and -90 degrees. Where |T| falls through 1 more
    than once, the crossing with the smallest margin is given.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("frequency and gain must be equal arrays of two or more points")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise ValueError(f"loop gain {magnitude[0]:.3g} dB at {frequency[0]:.3g} Hz, no crossover")
    if not -135 < phase[0] < 45:
        raise ValueError(f"loop phase {phase[0]:.1f} degrees at {frequency[0]:.3g} Hz, "
                         "the loop is not negative feedback")

    falls = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if falls.size == 0:
        raise ValueError("loop gain does not fall through unity inside the sweep")
    log_frequency = np.log10(frequency)
    worst = None
    for index in falls:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing = log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[1]:
            worst = (10 ** crossing, float(margin))
    return worst[0], worst[1], float(magnitude[0])


def level_figures(folder, tag, suffix):
    """Crossover, margin and low-frequency gain at one operating point."""
    frequency, voltage_ratio = read_complex(folder / f"servo_tv_{tag}.txt")
    check, current_ratio = read_complex(folder / f"servo_ti_{tag}.txt")
    if not np.array_equal(frequency, check):
        raise ValueError(f"the injections at level {tag} differ in frequency")
    crossover, margin, gain = phase_margin(frequency, combined_gain(voltage_ratio, current_ratio))
    return {f"ugf{suffix}_khz": crossover / 1e3,
            f"phase_margin{suffix}_deg": margin,
            f"gain_10hz{suffix}_db": gain}


# --------------------------------------------------------------------------
# Step response
# --------------------------------------------------------------------------

def margin_from_overshoot(overshoot_pct):
    """Phase margin of the two-pole loop whose closed-loop step overshoots by overshoot_pct."""
    if not 0 < overshoot_pct < 100:
        raise ValueError(f"overshoot {overshoot_pct} % gives no damping")
    decrement = math.log(overshoot_pct / 100)
    damping = -decrement / math.sqrt(math.pi ** 2 + decrement ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4)
                                                           - 2 * damping ** 2)))


def window_line(time, value, start, stop):
    """Mean and slope per second of value over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"fewer than eight samples from {start} to {stop} s")
    slope, _ = np.polyfit(time[inside] - start, value[inside], 1)
    return float(np.mean(value[inside])), float(slope)


def step_figures(time, value, step_time=STEP_TIME, end=STEP_END, window=STEP_WINDOW):
    """Overshoot of the servo's output after a small step, its implied margin and the drift
    of the windows before the step and at the end, in % of the step per us."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time[-1] < end * (1 - 1e-6):
        raise ValueError(f"record ends at {time[-1]:.3g} s, before {end:.3g} s")
    initial, initial_slope = window_line(time, value, step_time - window, step_time)
    final, final_slope = window_line(time, value, end - window, end)
    step = final - initial
    if step == 0:
        raise ValueError("the servo's output does not move after the step")
    overshoot = measure.overshoot_pct(time, value, initial, final, step_time)
    drift = max(abs(initial_slope), abs(final_slope)) / abs(step) * 100 * 1e-6
    out = {"step_change_na": step * 1e9, "step_overshoot_pct": overshoot}
    if overshoot >= OVERSHOOT_RESOLUTION_PCT:
        out["phase_margin_step_deg"] = margin_from_overshoot(overshoot)
    else:
        # Below the resolution only a bound is read, the margin of that overshoot.
        out["phase_margin_step_min_deg"] = margin_from_overshoot(OVERSHOOT_RESOLUTION_PCT)
    out["step_drift_pct_us"] = drift
    return out


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def servo(folder):
    out = {}
    for tag, suffix in LEVELS:
        out.update(level_figures(folder, tag, suffix))
    time, signals = measure.read_wrdata(folder / "servo_step.txt", ["iout"])
    out.update(step_figures(time, signals["iout"]))
    return out


def main():
    figures.print_figures(servo(figures.run_folder()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"servo figures failed: {error}", file=sys.stderr)
        sys.exit(1)
