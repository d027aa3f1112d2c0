"""Peak OUT error and recovery after each common-mode event of the cmstep bench.

Reads cmstep.txt (wrdata of v(out), the common-mode source, the differential
source and the reference source) from the run folder and prints error_mv and
recovery_ns for every event that moves the common mode, in time order.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, fail, last_time_outside, read_columns, run_dir, window_mean

TOLERANCE = 0.01
FINAL_WINDOW = 100e-9
MARGIN = 5e-9
FLAT = 1e-6
COMMON_STEP = 1e-3
DIFFERENTIAL_STEP = 1e-4


class Event:
    def __init__(self, start, stop, common, differential):
        self.start = start
        self.stop = stop
        self.common_before, self.common_after = common
        self.differential_before, self.differential_after = differential
        self.end = None

    @property
    def common_change(self):
        return self.common_after - self.common_before

    @property
    def differential_change(self):
        return self.differential_after - self.differential_before

    @property
    def moves_common(self):
        return abs(self.common_change) > COMMON_STEP

    @property
    def moves_differential(self):
        return abs(self.differential_change) > DIFFERENTIAL_STEP


def find_events(time, common, differential):
    """Stretches in which either source moves, each with the time left after it."""
    events = []
    first = None
    for index in range(1, len(time)):
        moving = abs(common[index] - common[index - 1]) > FLAT or abs(differential[index] - differential[index - 1]) > FLAT
        if moving and first is None:
            first = index - 1
        if not moving and first is not None:
            last = index - 1
            events.append(Event(time[first], time[last], (common[first], common[last]),
                                (differential[first], differential[last])))
            first = None
    if first is not None:
        raise WaveformError("an input is still moving at the end of the record")
    for number, event in enumerate(events):
        following = events[number + 1].start if number + 1 < len(events) else time[-1]
        event.end = following - MARGIN
        if event.end - event.stop < 4 * FINAL_WINDOW:
            raise WaveformError(f"event at {event.start:.3e} s is too close to the next one")
        if event.start - MARGIN - FINAL_WINDOW < time[0]:
            raise WaveformError(f"event at {event.start:.3e} s has no settled output before it")
    return events


def reference_for(event, events):
    """A differential step alone between the same levels, at the same common mode."""
    for candidate in events:
        if candidate.moves_common or not candidate.moves_differential:
            continue
        same_step = abs(candidate.differential_change - event.differential_change) <= TOLERANCE * abs(event.differential_change)
        same_start = abs(candidate.differential_before - event.differential_before) <= TOLERANCE * abs(event.differential_change)
        same_common = abs(candidate.common_before - event.common_before) <= COMMON_STEP
        if same_step and same_start and same_common:
            return candidate
    raise WaveformError(f"no differential step alone matches the event at {event.start:.3e} s")


def interpolate(time, values, moment):
    low, high = 0, len(time) - 1
    if not time[low] <= moment <= time[high]:
        raise WaveformError(f"{moment:.3e} s is outside the record")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    fraction = (moment - time[low]) / (time[high] - time[low])
    return values[low] + fraction * (values[high] - values[low])


def settled_before(time, output, event):
    return window_mean(time, output, event.start - MARGIN - FINAL_WINDOW, event.start - MARGIN)


def peak_error(time, output, event, reference=None):
    """Largest deviation of OUT from its level before the event, in volts.

    With a reference, the reference's own move from its level before its event
    is taken off first, aligned at the start of each event.
    """
    before = settled_before(time, output, event)
    if reference is not None:
        reference_before = settled_before(time, output, reference)
        span = min(event.end - event.start, reference.end - reference.start)
    else:
        span = event.end - event.start
    worst = 0.0
    for moment, value in zip(time, output):
        if moment < event.start or moment > event.start + span:
            continue
        error = value - before
        if reference is not None:
            shifted = reference.start + (moment - event.start)
            error -= interpolate(time, output, shifted) - reference_before
        worst = max(worst, abs(error))
    return worst


def recovery_time(time, output, level, event):
    """Time from the start of the event until OUT stays within 1% of |OUT - VREF|."""
    final = window_mean(time, output, event.end - FINAL_WINDOW, event.end)
    band = TOLERANCE * abs(final - level)
    if band == 0:
        raise WaveformError(f"output sits at the reference after the event at {event.start:.3e} s")
    for moment, value in zip(time, output):
        if event.end - FINAL_WINDOW <= moment <= event.end and abs(value - final) > band:
            raise WaveformError(f"output has not settled before the event after {event.start:.3e} s")
    settled = last_time_outside(time, output, event.start, event.end - FINAL_WINDOW, final, band)
    return settled - event.start


def measure(time, output, common, differential, reference_level):
    events = find_events(time, common, differential)
    results = []
    for event in events:
        if not event.moves_common:
            continue
        reference = reference_for(event, events) if event.moves_differential else None
        level = window_mean(time, reference_level, event.start, event.end)
        results.append((peak_error(time, output, event, reference), recovery_time(time, output, level, event)))
    if not results:
        raise WaveformError("no common-mode event in the record")
    return results


def main():
    try:
        time, (output, common, differential, reference_level) = read_columns(os.path.join(run_dir(), "cmstep.txt"), 4)
        results = measure(time, output, common, differential, reference_level)
    except WaveformError as error:
        fail(str(error))
    for error, _ in results:
        print(f"error_mv = {error * 1e3:.3f}")
    for _, recovery in results:
        print(f"recovery_ns = {recovery * 1e9:.2f}")


if __name__ == "__main__":
    main()
