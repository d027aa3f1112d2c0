"""Waveforms for the step tests: an input that toggles by +-10 mV and the output that follows it."""

import numpy


def toggled(edges, settle, amplitude=0.2, stop=4e-6, step=1e-9):
    """Output and a +-10 mV input that toggles at each edge.

    settle(elapsed, level, target, number) gives OUT after edge number."""
    time = numpy.arange(0, stop, step)
    differential = numpy.full_like(time, -0.01)
    output = numpy.full_like(time, 0.9 - amplitude)
    level = 0.9 - amplitude
    for number, edge in enumerate(edges):
        sign = 1 if number % 2 == 0 else -1
        target = 0.9 + sign * amplitude
        after = time >= edge
        differential[after] = 0.01 * sign
        output[after] = settle(time[after] - edge, level, target, number)
        level = target
    return time, output, differential
