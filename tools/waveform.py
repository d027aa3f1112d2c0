"""Reading of ngspice wrdata files for the bench post scripts."""

import math
import os
import sys


class WaveformError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return folder


def read_columns(path, columns):
    """Return the time vector and the given number of signal columns.

    wrdata writes each vector beside its own copy of the scale, so a file of
    n signals has 2n numbers on every line and the even columns repeat time.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path} is missing")
    time = []
    signals = [[] for _ in range(columns)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise WaveformError(f"{path}:{number}: expected {2 * columns} numbers, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number") from None
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise WaveformError(f"{path}:{number}: not a finite number")
            if time and values[0] < time[-1]:
                raise WaveformError(f"{path}:{number}: time runs backwards")
            time.append(values[0])
            for index in range(columns):
                signals[index].append(values[2 * index + 1])
    if len(time) < 10:
        raise WaveformError(f"{path}: too few points ({len(time)})")
    return time, signals


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def window_mean(time, values, start, stop):
    """Time-weighted mean over [start, stop], from the trapezoids inside it."""
    if stop <= start:
        raise WaveformError("empty averaging window")
    total = 0.0
    span = 0.0
    for index in range(1, len(time)):
        left = max(time[index - 1], start)
        right = min(time[index], stop)
        if right <= left:
            continue
        width = time[index] - time[index - 1]
        weight_left = (left - time[index - 1]) / width
        weight_right = (right - time[index - 1]) / width
        value_left = values[index - 1] + weight_left * (values[index] - values[index - 1])
        value_right = values[index - 1] + weight_right * (values[index] - values[index - 1])
        total += 0.5 * (value_left + value_right) * (right - left)
        span += right - left
    if span < 0.999 * (stop - start):
        raise WaveformError("averaging window is outside the record")
    return total / span


def last_time_outside(time, values, start, stop, target, band):
    """Last time in [start, stop] at which the signal is outside target +- band.

    Returns start when it never leaves the band. The crossing back into the band
    is interpolated between the two samples around it.
    """
    last = start
    for index in range(len(time)):
        if time[index] < start or time[index] > stop:
            continue
        if abs(values[index] - target) > band:
            last = time[index]
            if index + 1 < len(time) and time[index + 1] <= stop:
                following = values[index + 1]
                if abs(following - target) <= band:
                    edge = target + band if values[index] > target else target - band
                    slope = following - values[index]
                    if slope != 0:
                        fraction = (edge - values[index]) / slope
                        last = time[index] + fraction * (time[index + 1] - time[index])
    return last
