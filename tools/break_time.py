"""Break-before-make time of the test switches at every change of mode.

Reads matrix_gates.txt (wrdata of VDD and the n and p gate of every switch)
from the run folder. A switch conducts while its n gate is above THRESHOLD or
its p gate is below VDD - THRESHOLD. For every switch that closes within
WINDOW of another switch of its group opening, prints break_ns, the time
between the two; a negative value is an overlap. The one argument is the
number of such changes the sequence makes, and any other count fails.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, fail, read_columns, run_dir

THRESHOLD = 0.3
WINDOW = 0.5e-6
SWITCHES = ["normal", "short", "inj_pos", "inj_neg", "atb_p", "atb_n"]
GROUPS = [["normal", "short", "inj_pos", "inj_neg"], ["atb_p", "atb_n"]]


def crossing(time, before, after, index):
    """Time at which a sampled condition changes, between two samples."""
    fraction = 0.5
    if after != before:
        fraction = before / (before - after)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def conducting_intervals(time, supply, ngate, pgate):
    """Intervals over which a switch conducts, as (start, stop) pairs."""
    def margin(index):
        return max(ngate[index] - THRESHOLD, supply[index] - THRESHOLD - pgate[index])

    intervals = []
    start = time[0] if margin(0) > 0 else None
    for index in range(1, len(time)):
        before, after = margin(index - 1), margin(index)
        if before <= 0 < after:
            start = crossing(time, before, after, index)
        elif after <= 0 < before:
            intervals.append((start, crossing(time, before, after, index)))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def breaks(intervals, group):
    """(moment, break) of every close that follows an open in the group."""
    results = []
    for name in group:
        for start, _ in intervals[name]:
            candidates = []
            for other in group:
                if other == name:
                    continue
                for other_start, other_stop in intervals[other]:
                    if other_start < start <= other_stop:
                        candidates.append(start - other_stop)
                    elif 0 <= start - other_stop <= WINDOW:
                        candidates.append(start - other_stop)
            if candidates:
                results.append((start, min(candidates)))
    return results


def main():
    if len(sys.argv) != 2:
        fail("usage: break_time.py EXPECTED_CHANGES")
    try:
        expected = int(sys.argv[1])
        path = os.path.join(run_dir(), "matrix_gates.txt")
        time, signals = read_columns(path, 1 + 2 * len(SWITCHES))
    except (ValueError, WaveformError) as error:
        fail(str(error))
    supply = signals[0]
    intervals = {}
    for number, name in enumerate(SWITCHES):
        ngate, pgate = signals[1 + 2 * number], signals[2 + 2 * number]
        intervals[name] = conducting_intervals(time, supply, ngate, pgate)
    changes = sorted(change for group in GROUPS for change in breaks(intervals, group))
    if len(changes) != expected:
        fail(f"{len(changes)} switch changes found, the sequence makes {expected}")
    for _, gap in changes:
        print(f"break_ns = {gap * 1e9:.3f}")


if __name__ == "__main__":
    main()
