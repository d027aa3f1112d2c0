import math

import numpy

STEP = 10e-9


def record(ramp, tau_ramp, pd_on, pd_off, tau_release, stop):
    time = numpy.arange(0, stop, STEP)
    supply = numpy.clip(time / ramp, 0, 1) * 1.8
    powerdown = numpy.where((time >= pd_on) & (time < pd_off), 1.8, 0.0)
    current = numpy.zeros_like(time)
    running = (time >= ramp) & (time < pd_on)
    current[running] = 40e-6 * (1 - numpy.exp(-(time[running] - ramp) / tau_ramp))
    after = time >= pd_off
    current[after] = 40e-6 * (1 - numpy.exp(-(time[after] - pd_off) / tau_release))
    return time, supply, powerdown, current


def test_known_answer_and_order(tmp_path, helpers):
    write, run, figures = helpers
    for taus in ((1e-6, 0.5e-6), (0.5e-6, 1e-6)):
        time, supply, powerdown, current = record(1e-6, taus[0], 15e-6, 20e-6, taus[1], 35e-6)
        write(tmp_path / "startup.txt", time, supply, powerdown, current)
        result = run("startup_time.py", tmp_path)
        assert result.returncode == 0, result.stderr
        values = figures(result, "start_us")
        expected = [tau * 1e6 * math.log(20) for tau in taus]
        assert len(values) == 2
        for value, answer in zip(values, expected):
            assert abs(value - answer) < 0.05


def test_missing_file_fails(tmp_path, helpers):
    _, run, _ = helpers
    result = run("startup_time.py", tmp_path)
    assert result.returncode != 0
    assert "start_us" not in result.stdout


def test_garbled_value_fails(tmp_path, helpers):
    write, run, _ = helpers
    time, supply, powerdown, current = record(1e-6, 1e-6, 15e-6, 20e-6, 1e-6, 35e-6)
    write(tmp_path / "startup.txt", time, supply, powerdown, current)
    text = (tmp_path / "startup.txt").read_text().splitlines()
    text[50] = text[50].replace("e-", "x-", 1)
    (tmp_path / "startup.txt").write_text("\n".join(text) + "\n")
    assert run("startup_time.py", tmp_path).returncode != 0


def test_no_powerdown_pulse_fails(tmp_path, helpers):
    write, run, _ = helpers
    time, supply, powerdown, current = record(1e-6, 1e-6, 50e-6, 60e-6, 1e-6, 35e-6)
    write(tmp_path / "startup.txt", time, supply, powerdown, current)
    assert run("startup_time.py", tmp_path).returncode != 0


def test_dead_bias_fails(tmp_path, helpers):
    write, run, _ = helpers
    time, supply, powerdown, current = record(1e-6, 1e-6, 15e-6, 20e-6, 1e-6, 35e-6)
    write(tmp_path / "startup.txt", time, supply, powerdown, numpy.zeros_like(current))
    assert run("startup_time.py", tmp_path).returncode != 0
