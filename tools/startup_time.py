"""Start-up time of the bias after the supply ramp and after power-down.

Reads startup.txt (wrdata of the supply, the power-down input and the bias
supply current) from the run folder and prints start_us for the ramp and for
the release of power-down, in that order.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, fail, last_time_outside, read_columns, run_dir, window_mean

TOLERANCE = 0.05
FINAL_WINDOW = 200e-9
MARGIN = 50e-9


def first_crossing(time, values, level, rising, start=0.0):
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def startup_times(time, supply, powerdown, current):
    full = max(supply)
    ramp_end = first_crossing(time, supply, 0.999 * full, True)
    if ramp_end is None:
        raise WaveformError("supply never reaches its final value")
    half = 0.5 * full
    asserted = first_crossing(time, powerdown, half, True, ramp_end)
    if asserted is None:
        raise WaveformError("power-down is never asserted after the ramp")
    released = first_crossing(time, powerdown, half, False, asserted)
    if released is None:
        raise WaveformError("power-down is never released")
    results = []
    for event, stop in ((ramp_end, asserted), (released, time[-1])):
        end = stop - MARGIN
        final = window_mean(time, current, end - FINAL_WINDOW, end)
        if final <= 0:
            raise WaveformError(f"no bias current before {stop:.3e} s")
        settled = last_time_outside(time, current, event, end - FINAL_WINDOW, final, TOLERANCE * final)
        results.append(settled - event)
    return results


def main():
    try:
        time, (supply, powerdown, current) = read_columns(os.path.join(run_dir(), "startup.txt"), 3)
        results = startup_times(time, supply, powerdown, current)
    except WaveformError as error:
        fail(str(error))
    for value in results:
        print(f"start_us = {value * 1e6:.3f}")


if __name__ == "__main__":
    main()
