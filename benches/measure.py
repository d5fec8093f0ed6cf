# ----------------------------------------------------------------------------
# measure.py  waveform measurements for the bench post scripts
# ----------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_tagged(path, tag, fields):
    """Rows of 'tag value value ...' lines that a deck echoed into its log."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                words = line.split()
                if not words or words[0] != tag:
                    continue
                if len(words) != fields + 1:
                    raise MeasureError(f"{path}:{number}: '{line.strip()}' is not {fields} values")
                try:
                    rows.append([float(word) for word in words[1:]])
                except ValueError as error:
                    raise MeasureError(f"{path}:{number}: {error}") from error
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} has no '{tag}' lines")
    return rows


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name} (have {', '.join(sorted(data))})")
    return data[name]


# ----------------------------------------------------------------------------
# Time-domain figures
# ----------------------------------------------------------------------------

def window_mean(time, value, start, stop):
    """Time average of value over [start, stop] (trapezoid rule)."""
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def crossing(time, value, level, edge="rise", after=None, number=1):
    """Time of the numbered crossing of level on the given edge, linearly interpolated."""
    above = value > level
    if edge == "rise":
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge}")
    if after is not None:
        indices = indices[time[indices + 1] > after]
    if len(indices) < number:
        raise MeasureError(f"{edge} number {number} through {level} not found")
    index = indices[number - 1]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def sine_fit(time, value, frequency, start, stop):
    """Amplitude and offset of the best sine of the given frequency over [start, stop]."""
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 16:
        raise MeasureError(f"too few samples for a sine fit between {start} and {stop}")
    omega = 2 * math.pi * frequency
    t = time[mask]
    basis = np.column_stack((np.sin(omega * t), np.cos(omega * t), np.ones_like(t)))
    (a, b, offset), *_ = np.linalg.lstsq(basis, value[mask], rcond=None)
    return float(math.hypot(a, b)), float(offset)


def settle_time(time, value, start, tolerance, final_span):
    """Time from start after which value stays within tolerance of its final value.

    The final value is the mean over the last final_span of the record.
    """
    if time[-1] - final_span <= start:
        raise MeasureError("the record ends before the final value can be taken")
    final = window_mean(time, value, time[-1] - final_span, time[-1])
    outside = np.nonzero((np.abs(value - final) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the signal is not settled at the end of the record")
    return float(time[last + 1] - start)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Code, phase and band-pass figures
# ----------------------------------------------------------------------------

def code_at(data, names, at, high):
    """Integer read from logic levels at a time, most significant name first."""
    code = 0
    for name in names:
        level = float(np.interp(at, column(data, "time"), column(data, name)))
        if 0.2 * high < level < 0.8 * high:
            raise MeasureError(f"{name} is between levels ({level:.3f} V) at {at}")
        code = 2 * code + (level > 0.5 * high)
    return code


def nearest_zero_phase(phases):
    """Index of the phase (degrees) nearest zero."""
    if not phases:
        raise MeasureError("no phases")
    return int(min(range(len(phases)), key=lambda index: abs(phases[index])))


def band_q(frequency, magnitude):
    """Centre over -3 dB bandwidth of a band-pass magnitude response."""
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise MeasureError("the peak lies at the edge of the sweep")
    level = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("the sweep does not reach -3 dB on both sides")
    low_index = below[-1]
    high_index = peak + above[0]
    low = np.interp(level, magnitude[low_index:low_index + 2], frequency[low_index:low_index + 2])
    high = np.interp(level, magnitude[high_index - 1:high_index + 1][::-1],
                     frequency[high_index - 1:high_index + 1][::-1])
    return float(frequency[peak] / (high - low))


def demodulated_means(time, node, reference, level, stop, period, count):
    """Means of node times the sign of (reference - level) over whole periods ending at stop, oldest first."""
    sign = np.where(reference > level, 1.0, -1.0)
    product = node * sign
    return [window_mean(time, product, stop - (count - k) * period, stop - (count - k - 1) * period)
            for k in range(count)]


def settled_value(means):
    """Limit of a settling sequence of period means, from its last three (Aitken's extrapolation).

    Where the last three do not decay as one exponential (ratio outside 0 to 1),
    the last mean is taken as settled.
    """
    if len(means) < 3:
        raise MeasureError("three period means are needed to extrapolate")
    first, second, last = means[-3:]
    if first == second:
        return last
    ratio = (last - second) / (second - first)
    if not 0 < ratio < 1:
        return last
    return last + (last - second) * ratio / (1 - ratio)


# ----------------------------------------------------------------------------
# Sampled output
# ----------------------------------------------------------------------------

def sampled(time, value, drive, level):
    """Times and values at the end of each sampling phase.

    Each sample is the last point of the record at which the sampling drive
    is still above level. The converter resets its caps within a
    nanosecond of the switch opening, far inside one step of a linearized
    record, so a point interpolated across the fall would mix in the reset.
    """
    above = drive > level
    indices = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(indices) == 0:
        raise MeasureError("the sampling drive never falls")
    return time[indices], value[indices]


def phase_starts(time, drive, level):
    """Times of the last points before the sampling drive rises through level (start of each sampling phase)."""
    above = drive > level
    indices = np.nonzero(~above[:-1] & above[1:])[0]
    if len(indices) == 0:
        raise MeasureError("the sampling drive never rises")
    return time[indices]


def whole_periods(start, stop, period):
    """Number of whole periods from start to stop; anything else fails."""
    count = int(round((stop - start) / period))
    if count < 1 or abs(start + count * period - stop) > 1e-3 * period:
        raise MeasureError(f"{start} to {stop} is not a whole number of periods")
    return count


def period_samples(times, values, start, period, count):
    """Samples of each of count whole periods from start; every period must hold the same number."""
    groups = []
    for k in range(count):
        low, high = start + k * period, start + (k + 1) * period
        groups.append(values[(times >= low) & (times < high)])
    sizes = {len(group) for group in groups}
    if 0 in sizes or len(sizes) != 1:
        raise MeasureError(f"periods from {start} hold {sorted(len(group) for group in groups)} samples")
    return groups


def sampled_mean(times, values, start, stop, period):
    """Mean of the samples over whole periods from start to stop."""
    count = whole_periods(start, stop, period)
    return float(np.mean(np.concatenate(period_samples(times, values, start, period, count))))


def sampled_period_means(times, values, start, stop, period):
    """Mean of the samples in each whole period from start to stop, oldest first."""
    count = whole_periods(start, stop, period)
    return [float(np.mean(group)) for group in period_samples(times, values, start, period, count)]


def sampled_spread(times, values, start, stop, period):
    """Largest peak-to-peak spread of the samples within one whole period, over start to stop."""
    count = whole_periods(start, stop, period)
    return float(max(np.ptp(group) for group in period_samples(times, values, start, period, count)))


def running_period_means(times, values, period):
    """Mean of the samples over the whole period that ends at each sample, stamped with that sample's time.

    The samples must be evenly spaced and a whole number of them must fill
    the period.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("running means need at least two samples with their times")
    spacing = np.diff(times)
    step = float(np.median(spacing))
    if step <= 0 or np.any(np.abs(spacing - step) > 0.05 * step):
        raise MeasureError("the samples are not evenly spaced")
    count = int(round(period / step))
    if count < 1 or abs(count * step - period) > 0.01 * period:
        raise MeasureError(f"a period of {period} is not a whole number of {step} sample spacings")
    if len(values) < count:
        raise MeasureError(f"{len(values)} samples do not fill one period")
    means = np.convolve(values, np.ones(count) / count, mode="valid")
    return times[count - 1:], means


# ----------------------------------------------------------------------------
# Linearity and recovery
# ----------------------------------------------------------------------------

def endpoint_nonlinearity(levels, readings):
    """Largest departure from the end-point line, with its sign, as a share of the end-point span, and the line's slope.

    The end points are the readings at the lowest and the highest level, and
    the span is the reading at the highest less the reading at the lowest.
    """
    levels = np.asarray(levels, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if len(levels) != len(readings) or len(levels) < 3:
        raise MeasureError("the end-point line needs three levels or more, each with one reading")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(readings))):
        raise MeasureError("a level or reading is not finite")
    if len(set(levels.tolist())) != len(levels):
        raise MeasureError("two readings share one level")
    low, high = int(np.argmin(levels)), int(np.argmax(levels))
    span = readings[high] - readings[low]
    if span == 0:
        raise MeasureError("the end points read the same")
    slope = span / (levels[high] - levels[low])
    line = readings[low] + slope * (levels - levels[low])
    return float(worst((readings - line) / span)), float(slope)


def recovery_time(times, means, start, reference, tolerance):
    """Time from start until the means stay within tolerance of reference.

    Each mean is stamped at the end of its window. The time is that of the
    first mean after start from which every later one lies inside; a record
    that ends outside fails.
    """
    times = np.asarray(times, dtype=float)
    means = np.asarray(means, dtype=float)
    if len(times) != len(means):
        raise MeasureError("each mean needs its time")
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance} is not positive")
    after = times > start
    if not np.any(after):
        raise MeasureError(f"no mean follows {start}")
    times, means = times[after], means[after]
    if not np.all(np.isfinite(means)):
        raise MeasureError("a mean is not finite")
    outside = np.nonzero(np.abs(means - reference) > tolerance)[0]
    if len(outside) == 0:
        return float(times[0] - start)
    if outside[-1] == len(means) - 1:
        raise MeasureError("the output has not recovered at the end of the record")
    return float(times[outside[-1] + 1] - start)

