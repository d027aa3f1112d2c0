"""Settling time and overshoot of OUT after each input step of the top bench.

Reads the named wrdata files of v(out) and the differential input (top_out.txt
when none is named) from the run folder and prints settle_ns and
overshoot_pct for every step, file by file in the order of the steps.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, fail, last_time_outside, read_columns, run_dir, window_mean

TOLERANCE = 0.01
FINAL_WINDOW = 50e-9
MARGIN = 5e-9


def step_edges(time, differential):
    """Times at which the differential input crosses zero, interpolated."""
    edges = []
    for index in range(1, len(time)):
        before, after = differential[index - 1], differential[index]
        if (before < 0) != (after < 0) and before != after:
            fraction = -before / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def step_windows(time, output, differential):
    """Edge, end of record, initial and final level of every step."""
    edges = step_edges(time, differential)
    if not edges:
        raise WaveformError("no input step in the record")
    windows = []
    for number, edge in enumerate(edges):
        stop = edges[number + 1] if number + 1 < len(edges) else time[-1]
        if stop - edge < 4 * FINAL_WINDOW:
            raise WaveformError(f"step at {edge:.3e} s is too close to the next event")
        initial = window_mean(time, output, edge - MARGIN - FINAL_WINDOW, edge - MARGIN)
        end = stop - MARGIN
        final = window_mean(time, output, end - FINAL_WINDOW, end)
        if final == initial:
            raise WaveformError(f"output does not move at the step at {edge:.3e} s")
        windows.append((edge, end, initial, final))
    return windows


def settling_times(time, output, differential):
    results = []
    for edge, end, initial, final in step_windows(time, output, differential):
        band = TOLERANCE * abs(final - initial)
        settled = last_time_outside(time, output, edge, end - FINAL_WINDOW, final, band)
        results.append(settled - edge)
    return results


def overshoots(time, output, differential):
    """Peak excursion beyond the final level, in percent of the step.

    A response that never passes its final level gives 0.
    """
    results = []
    for edge, end, initial, final in step_windows(time, output, differential):
        direction = 1.0 if final > initial else -1.0
        peak = max(direction * value for moment, value in zip(time, output) if edge <= moment <= end)
        beyond = max(0.0, peak - direction * final)
        results.append(100.0 * beyond / abs(final - initial))
    return results


def main(names=None):
    settling, overshoot = [], []
    try:
        for name in names or ["top_out.txt"]:
            time, (output, differential) = read_columns(os.path.join(run_dir(), name), 2)
            settling += settling_times(time, output, differential)
            overshoot += overshoots(time, output, differential)
    except WaveformError as error:
        fail(str(error))
    for value in settling:
        print(f"settle_ns = {value * 1e9:.2f}")
    for value in overshoot:
        print(f"overshoot_pct = {value:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
