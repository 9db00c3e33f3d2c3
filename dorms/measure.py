# ==========================================================================
# measure.py  waveform and sign-off figure extraction
# ==========================================================================

import math
from pathlib import Path

import numpy as np

MIN_SAMPLES_PER_PERIOD = 16
MIN_GRID_PER_PERIOD = 64
NORMALISATION_LEVEL_MV = 100.0
MIN_DRIFT_PERIODS = 4

# --------------------------------------------------------------------------
# ngspice wrdata files
# --------------------------------------------------------------------------


def read_wrdata(path, columns):
    """Return (time, {name: values}) from an ngspice wrdata table."""
    names = list(columns)
    if not names:
        raise ValueError("no signal names given")
    if len(set(names)) != len(names):
        raise ValueError(f"duplicate signal names: {names}")

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # drop trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    width = 2 * len(names)
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}:{number}: blank line inside the table")
        if len(fields) != width:
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(
                f"{path}:{number}: not numeric: {line.strip()!r}") from None
    table = np.array(rows)

    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 1
        raise ValueError(f"{path}:{row}: NaN or infinite value")

    # every vector carries its own time column, and they must agree
    time = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], time):
            raise ValueError(
                f"{path}: time of {names[index]} differs from the first")
    if time.size < 2:
        raise ValueError(f"{path}: fewer than two samples")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise ValueError(f"{path}:{row}: time does not increase")

    signals = {name: table[:, 2 * index + 1].copy()
               for index, name in enumerate(names)}
    return time.copy(), signals


# --------------------------------------------------------------------------
# Periodic figures
# --------------------------------------------------------------------------


def _checked_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, value


def whole_periods(time, value, frequency, start, stop=None):
    """Resample value from start over the largest whole number of periods.

    The span ends at stop, or at the end of the record. Returns a uniform
    grid (end point excluded) and the interpolated values.
    """
    time, value = _checked_trace(time, value)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError(f"bad frequency {frequency}")
    if start < time[0]:
        raise ValueError(f"start {start} lies before the first sample")
    end = time[-1]
    if stop is not None:
        if stop > end * (1 + 1e-9):
            raise ValueError(f"stop {stop} lies after the last sample")
        end = min(stop, end)

    period = 1.0 / frequency

    # Allow one ppm of a period for rounding, so a record that ends exactly
    # on a period boundary keeps its last period.
    count = math.floor((end - start) / period * (1 + 1e-9) + 1e-6)
    if count < 1:
        raise ValueError("less than one whole period after start")
    stop = start + count * period

    span = (time >= start) & (time <= stop + 1e-9 * period)
    density = np.count_nonzero(span) / count
    if density < MIN_SAMPLES_PER_PERIOD:
        raise ValueError(
            f"{density:.1f} samples a period, at least "
            f"{MIN_SAMPLES_PER_PERIOD} needed")

    points = max(MIN_GRID_PER_PERIOD, 4 * math.ceil(density))
    grid = start + np.arange(count * points) * (period / points)
    return grid, np.interp(grid, time, value)


def rms(time, value, frequency, start, stop=None):
    _, samples = whole_periods(time, value, frequency, start, stop)
    return float(np.sqrt(np.mean(samples ** 2)))


def mean(time, value, frequency, start, stop=None):
    _, samples = whole_periods(time, value, frequency, start, stop)
    return float(np.mean(samples))


def period_means(time, value, frequency, start, stop=None):
    """Mean of each whole period from start, at the period centres."""
    grid, samples = whole_periods(time, value, frequency, start, stop)
    per_period = round(1.0 / (frequency * (grid[1] - grid[0])))
    count = grid.size // per_period
    means = samples[:count * per_period].reshape(count, per_period).mean(axis=1)
    centres = grid[0] + (np.arange(count) + 0.5) / frequency
    return centres, means


def period_smoothed(time, value, frequency, start, stop=None):
    """One-period moving average inside the window, at the centre of each average.

    Returns the centres, the averages and the number of whole periods.
    """
    grid, samples = whole_periods(time, value, frequency, start, stop)
    step = grid[1] - grid[0]
    per_period = round(1.0 / (frequency * step))
    averaged = np.convolve(samples, np.ones(per_period) / per_period, mode="valid")
    centres = grid[:averaged.size] + 0.5 * (per_period - 1) * step
    return centres, averaged, grid.size // per_period


def taper(count):
    """Blackman weights that sum to one, none of them zero."""
    if count < 1:
        raise ValueError("no samples to weight")
    weights = np.blackman(count + 2)[1:-1]
    return weights / weights.sum()


def window_mean(time, value, frequency, start, stop=None):
    """Mean over whole periods, tapered against a ripple at an unrelated frequency.

    The one-period moving average drops every harmonic of frequency, and the
    Blackman weights across the window keep at most 0.1 % of a ripple above
    4/T (T the window). A plain mean keeps up to 1/(pi f T) of it, 4 % at
    8 MHz in 1 us. A level or a straight ramp reads as its plain mean.
    """
    _, averaged, _ = period_smoothed(time, value, frequency, start, stop)
    return float(np.sum(taper(averaged.size) * averaged))


def drift_pct_per_us(time, value, frequency, start, stop=None):
    """Slope across the window, in % of its tapered mean per us.

    A straight line is fitted by least squares, with the weights of
    window_mean, through the one-period moving average. A ripple at a
    harmonic of frequency drops out, and an unrelated one of 2 % p-p from
    8 MHz up moves the slope by under 0.01 %/us. A fit with even weights
    would read it as up to 0.24 %/us in a 1 us window.
    """
    centres, averaged, count = period_smoothed(time, value, frequency, start, stop)
    if count < MIN_DRIFT_PERIODS:
        raise ValueError(
            f"{count} whole periods in the window, at least "
            f"{MIN_DRIFT_PERIODS} needed for a drift")
    weights = taper(averaged.size)
    level = float(np.sum(weights * averaged))
    if level <= 0:
        raise ValueError(f"mean {level} is not positive")
    offset = centres - np.sum(weights * centres)
    slope = np.sum(weights * offset * (averaged - level)) / np.sum(weights * offset ** 2)
    return float(100.0 * slope / level * 1e-6)


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    numbers = [float(value) for value in values]
    if not numbers:
        raise ValueError("no values given")
    if not all(math.isfinite(number) for number in numbers):
        raise ValueError(f"bad value in {numbers}")
    return max(numbers, key=abs)


def period_average(time, value, frequency):
    """Moving average over one period, on a uniform grid from the first sample."""
    grid, samples = whole_periods(time, value, frequency, float(np.asarray(time)[0]))
    per_period = round(1.0 / (frequency * (grid[1] - grid[0])))
    kernel = np.ones(per_period) / per_period
    averaged = np.convolve(samples, kernel, mode="valid")
    return grid[per_period - 1:], averaged


def first_crossing(time, value, level):
    """First time value rises through level, interpolated."""
    time, value = _checked_trace(time, value)
    above = value >= level
    if above[0]:
        raise ValueError(f"value starts at or above {level}")
    if not above.any():
        raise ValueError(f"value never reaches {level}")
    index = int(np.argmax(above))
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def ripple_pct(time, value, frequency, start, stop=None):
    _, samples = whole_periods(time, value, frequency, start, stop)
    average = float(np.mean(samples))
    if average <= 0:
        raise ValueError(f"mean {average} is not positive")
    return float(100.0 * (samples.max() - samples.min()) / average)


# --------------------------------------------------------------------------
# Conformance and gain
# --------------------------------------------------------------------------


def conformance(levels_mv, readings):
    """Return {level: error in % of reading} after normalisation at 100 mV."""
    levels = [float(level) for level in levels_mv]
    values = [float(reading) for reading in readings]
    if len(levels) != len(values):
        raise ValueError(f"{len(levels)} levels but {len(values)} readings")
    if len(set(levels)) != len(levels):
        raise ValueError(f"duplicate levels: {levels}")
    for level, reading in zip(levels, values):
        if not (level > 0 and math.isfinite(level)):
            raise ValueError(f"bad level {level}")
        if not (reading > 0 and math.isfinite(reading)):
            raise ValueError(f"bad reading {reading} at {level} mV")
    if NORMALISATION_LEVEL_MV not in levels:
        raise ValueError("no reading at 100 mV for the gain normalisation")

    reference = values[levels.index(NORMALISATION_LEVEL_MV)]
    gain = reference / NORMALISATION_LEVEL_MV
    return {level: 100.0 * (reading / level) / gain - 100.0
            for level, reading in zip(levels, values)}


def worst_abs(errors, levels):
    """Return the error of largest magnitude among levels, with its sign."""
    chosen = [float(level) for level in levels]
    if not chosen:
        raise ValueError("no levels given")
    keys = {float(key): value for key, value in errors.items()}
    missing = [level for level in chosen if level not in keys]
    if missing:
        raise ValueError(f"no error for levels {missing}")
    return max((keys[level] for level in chosen), key=abs)


def gain_error_pct(reading_v, level_mv, nominal_v_per_vrms=7.07):
    if not (level_mv > 0 and nominal_v_per_vrms > 0):
        raise ValueError("level and nominal gain must be positive")
    if not math.isfinite(reading_v):
        raise ValueError(f"bad reading {reading_v}")
    expected = nominal_v_per_vrms * level_mv / 1000.0 / math.sqrt(2.0)
    return 100.0 * (reading_v / expected - 1.0)


# --------------------------------------------------------------------------
# Step response
# --------------------------------------------------------------------------


def _after(time, value, start):
    time, value = _checked_trace(time, value)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two samples after {start}")
    return time[keep], value[keep]


def settle_time(time, value, final, band_pct, start):
    """Time from start until value last enters the band around final."""
    if final == 0 or not band_pct > 0:
        raise ValueError("final must be non-zero and the band positive")
    time, value = _after(time, value, start)
    band = abs(final) * band_pct / 100.0
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise ValueError("record ends outside the band")
    if not outside.any():
        return 0.0

    # interpolate the re-entry between the last outside sample and the next
    last = int(np.flatnonzero(outside)[-1])
    edge = final + math.copysign(band, value[last] - final)
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return float(entry - start)


def overshoot_pct(time, value, initial, final, start):
    """Overshoot beyond final in % of the step, never negative."""
    if final == initial:
        raise ValueError("initial and final are equal")
    time, value = _after(time, value, start)
    direction = math.copysign(1.0, final - initial)
    beyond = float(np.max(direction * (value - final)))
    return max(0.0, 100.0 * beyond / abs(final - initial))


# --------------------------------------------------------------------------
# Test-mode trip
# --------------------------------------------------------------------------


def trip_error_pct(itest_trip, ith):
    if not (ith > 0 and itest_trip > 0):
        raise ValueError("trip and threshold currents must be positive")
    if not math.isfinite(itest_trip):
        raise ValueError(f"bad trip current {itest_trip}")
    return 100.0 * (itest_trip - ith) / ith


def worst_trip_abs(values):
    """Largest trip error magnitude, for a row with a maximum only."""
    errors = [float(value) for value in values]
    if not errors:
        raise ValueError("no trip errors given")
    if not all(math.isfinite(error) for error in errors):
        raise ValueError(f"bad trip error in {errors}")
    return max(abs(error) for error in errors)
