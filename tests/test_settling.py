import math
import os
import subprocess
import sys

import numpy
from stepping import toggled

STEP = 1e-9


def response(edges, taus, amplitude=0.2, stop=4e-6):
    """First-order output and a +-10 mV input that toggles at each edge."""
    def settle(elapsed, level, target, number):
        return target + (level - target) * numpy.exp(-elapsed / taus[number])
    return toggled(edges, settle, amplitude, stop, STEP)


def test_first_order_known_answer(tmp_path, helpers):
    write, run, figures = helpers
    time, output, differential = response([1e-6, 2.5e-6], [20e-9, 20e-9])
    write(tmp_path / "top_out.txt", time, output, differential)
    result = run("settling.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result, "settle_ns")
    expected = 20 * math.log(100)
    assert len(values) == 2
    for value in values:
        assert abs(value - expected) < 1.5


def test_unequal_edges_in_both_orders(tmp_path, helpers):
    write, run, figures = helpers
    for taus in ([20e-9, 40e-9], [40e-9, 20e-9]):
        time, output, differential = response([1e-6, 2.5e-6], taus)
        write(tmp_path / "top_out.txt", time, output, differential)
        values = figures(run("settling.py", tmp_path), "settle_ns")
        expected = [tau * 1e9 * math.log(100) for tau in taus]
        assert len(values) == 2
        for value, answer in zip(values, expected):
            assert abs(value - answer) < 2


def test_inverted_output_settles_the_same(tmp_path, helpers):
    write, run, figures = helpers
    time, output, differential = response([1e-6, 2.5e-6], [30e-9, 30e-9], amplitude=-0.2)
    write(tmp_path / "top_out.txt", time, output, differential)
    values = figures(run("settling.py", tmp_path), "settle_ns")
    assert len(values) == 2
    for value in values:
        assert abs(value - 30 * math.log(100)) < 2


def test_ringing_counts_until_the_last_excursion(tmp_path, helpers):
    write, run, figures = helpers
    time, output, differential = response([1e-6, 2.5e-6], [20e-9, 20e-9])
    late = (time > 1.4e-6) & (time < 1.41e-6)
    output[late] += 0.02
    write(tmp_path / "top_out.txt", time, output, differential)
    values = figures(run("settling.py", tmp_path), "settle_ns")
    assert abs(values[0] - 410) < 2


def test_missing_file_fails(tmp_path, helpers):
    _, run, _ = helpers
    result = run("settling.py", tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_garbled_line_fails(tmp_path, helpers):
    write, run, _ = helpers
    time, output, differential = response([1e-6, 2.5e-6], [20e-9, 20e-9])
    write(tmp_path / "top_out.txt", time, output, differential)
    with open(tmp_path / "top_out.txt", "a") as handle:
        handle.write("4.0e-06 0.9 4.0e-06\n")
    result = run("settling.py", tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_no_step_fails(tmp_path, helpers):
    write, run, _ = helpers
    time = numpy.arange(0, 1e-6, STEP)
    write(tmp_path / "top_out.txt", time, numpy.full_like(time, 0.9), numpy.full_like(time, -0.01))
    assert run("settling.py", tmp_path).returncode != 0


def run_named(folder, *names):
    script = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools", "settling.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, script, *names], capture_output=True, text=True, env=environment)


def test_named_files_in_their_order(tmp_path, helpers):
    write, _, figures = helpers
    for name, tau in (("low.txt", 20e-9), ("high.txt", 40e-9)):
        time, output, differential = response([1e-6, 2.5e-6], [tau, tau], amplitude=0.7)
        write(tmp_path / name, time, output, differential)
    for names, taus in ((("low.txt", "high.txt"), (20, 20, 40, 40)), (("high.txt", "low.txt"), (40, 40, 20, 20))):
        values = figures(run_named(tmp_path, *names), "settle_ns")
        assert len(values) == 4
        for value, tau in zip(values, taus):
            assert abs(value - tau * math.log(100)) < 2


def test_missing_named_file_fails(tmp_path, helpers):
    write, _, _ = helpers
    time, output, differential = response([1e-6, 2.5e-6], [20e-9, 20e-9])
    write(tmp_path / "low.txt", time, output, differential)
    result = run_named(tmp_path, "low.txt", "high.txt")
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout
