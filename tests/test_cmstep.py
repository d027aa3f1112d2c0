import math

import numpy

STEP = 1e-9
RAMP = 10e-9
GAIN = 20
REFERENCE = 0.9


def ramp(time, start, before, after):
    fraction = numpy.clip(numpy.round((time - start) / STEP) * STEP / RAMP, 0, 1)
    return before + fraction * (after - before)


def glitch(time, start, peak, tau):
    """Zero before start, then a pulse that reaches peak at start + tau."""
    elapsed = numpy.clip(time - start, 0, None) / tau
    return peak * elapsed * numpy.exp(1 - elapsed)


def record(peaks=(0.03, 0.05, 0.04), taus=(20e-9, 30e-9, 25e-9), reference_step=True, stop=9.5e-6):
    """Inputs as the bench drives them and an output with a glitch at every common-mode event."""
    time = numpy.arange(0, stop, STEP)
    common = ramp(time, 0.5e-6, 0.9, 0.8) + ramp(time, 2e-6, 0, 0.1) + ramp(time, 8e-6, 0, -0.1)
    half = ramp(time, 3.5e-6, 8.75e-3, 3.75e-3) + ramp(time, 8e-6, 0, 5e-3)
    if reference_step:
        half += ramp(time, 5e-6, 0, 5e-3) + ramp(time, 6.5e-6, 0, -5e-3)
    differential = 2 * half
    output = REFERENCE + GAIN * (differential[0] + differential_response(time, differential))
    for start, peak, tau in zip((0.5e-6, 2e-6, 8e-6), peaks, taus):
        output += glitch(time, start, peak, tau)
    reference = numpy.full_like(time, REFERENCE)
    return time, output, common, differential, reference


def differential_response(time, differential):
    """First-order response (15 ns) to every differential step, from the first value."""
    response = numpy.zeros_like(time)
    changes = numpy.flatnonzero(numpy.abs(numpy.diff(differential)) > 1e-9)
    if len(changes) == 0:
        return response
    starts = []
    for index in changes:
        if not starts or index > starts[-1][1] + 1:
            starts.append([index, index])
        else:
            starts[-1][1] = index
    for first, last in starts:
        start = time[first]
        step = differential[last + 1] - differential[first]
        after = time >= start
        response[after] += step * (1 - numpy.exp(-(time[after] - start) / 15e-9))
    return response


def expected_recovery(peak, tau, band, differential_step=0.0):
    """Last time after the start at which |OUT - final| exceeds the band, on a fine grid."""
    elapsed = numpy.arange(0, 1.2e-6, 0.01e-9)
    deviation = glitch(elapsed, 0, peak, tau) - GAIN * differential_step * numpy.exp(-elapsed / 15e-9)
    outside = numpy.flatnonzero(numpy.abs(deviation) > band)
    return elapsed[outside[-1]] if len(outside) else 0.0


def test_known_answer(tmp_path, helpers):
    write, run, figures = helpers
    write(tmp_path / "cmstep.txt", *record())
    result = run("cmstep.py", tmp_path)
    assert result.returncode == 0, result.stderr
    errors = figures(result, "error_mv")
    recoveries = figures(result, "recovery_ns")
    assert len(errors) == 3 and len(recoveries) == 3
    for value, answer in zip(errors, (30, 50, 40)):
        assert abs(value - answer) < 0.3
    band = 0.01 * GAIN * 0.0175
    answers = [expected_recovery(0.03, 20e-9, band), expected_recovery(0.05, 30e-9, band),
               expected_recovery(0.04, 25e-9, band, differential_step=0.01)]
    for value, answer in zip(recoveries, answers):
        assert abs(value - answer * 1e9) < 1.5


def test_unequal_events_in_both_orders(tmp_path, helpers):
    write, run, figures = helpers
    for peaks, taus in (((0.02, 0.06, 0.04), (20e-9, 40e-9, 25e-9)), ((0.06, 0.02, 0.04), (40e-9, 20e-9, 25e-9))):
        write(tmp_path / "cmstep.txt", *record(peaks, taus))
        result = run("cmstep.py", tmp_path)
        errors = figures(result, "error_mv")
        recoveries = figures(result, "recovery_ns")
        assert [round(value) for value in errors] == [round(1000 * peak) for peak in peaks]
        assert (recoveries[0] < recoveries[1]) == (taus[0] < taus[1])


def test_negative_glitch_reads_its_size(tmp_path, helpers):
    write, run, figures = helpers
    write(tmp_path / "cmstep.txt", *record(peaks=(-0.045, 0.02, -0.03)))
    errors = figures(run("cmstep.py", tmp_path), "error_mv")
    assert [round(value) for value in errors] == [45, 20, 30]


def test_reference_step_is_taken_off(tmp_path, helpers):
    write, run, figures = helpers
    write(tmp_path / "cmstep.txt", *record(peaks=(0.03, 0.05, 0.0)))
    errors = figures(run("cmstep.py", tmp_path), "error_mv")
    assert errors[2] < 0.5


def test_missing_reference_step_fails(tmp_path, helpers):
    write, run, _ = helpers
    write(tmp_path / "cmstep.txt", *record(reference_step=False))
    result = run("cmstep.py", tmp_path)
    assert result.returncode != 0
    assert "error_mv" not in result.stdout


def test_slow_recovery_reads_long(tmp_path, helpers):
    write, run, figures = helpers
    write(tmp_path / "cmstep.txt", *record(taus=(20e-9, 400e-9, 25e-9)))
    recoveries = figures(run("cmstep.py", tmp_path), "recovery_ns")
    assert recoveries[1] > 1000


def test_ringing_output_fails(tmp_path, helpers):
    write, run, _ = helpers
    time, output, common, differential, reference = record()
    late = time > 2e-6
    output[late] += 0.01 * numpy.sin(2 * math.pi * 20e6 * (time[late] - 2e-6))
    write(tmp_path / "cmstep.txt", time, output, common, differential, reference)
    result = run("cmstep.py", tmp_path)
    assert result.returncode != 0
    assert "recovery_ns" not in result.stdout


def test_missing_file_fails(tmp_path, helpers):
    _, run, _ = helpers
    result = run("cmstep.py", tmp_path)
    assert result.returncode != 0
    assert "error_mv" not in result.stdout


def test_garbled_line_fails(tmp_path, helpers):
    write, run, _ = helpers
    write(tmp_path / "cmstep.txt", *record())
    with open(tmp_path / "cmstep.txt", "a") as handle:
        handle.write("9.6e-06 0.9 9.6e-06 0.9\n")
    result = run("cmstep.py", tmp_path)
    assert result.returncode != 0
    assert "error_mv" not in result.stdout


def test_no_common_mode_event_fails(tmp_path, helpers):
    write, run, _ = helpers
    time, output, common, differential, reference = record()
    write(tmp_path / "cmstep.txt", time, output, numpy.full_like(time, 0.9), differential, reference)
    assert run("cmstep.py", tmp_path).returncode != 0
