import os
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLY = 1.8
STEP = 0.1e-9
SWITCHES = ["normal", "short", "inj_pos", "inj_neg", "atb_p", "atb_n"]

# a 1 ns edge crosses 0.3 V a third of a nanosecond early on the way up and late on the way down
EDGE_LOSS = 2 / 3


def gates(time, closed):
    """n and p gate of a switch that conducts over the given intervals, 1 ns edges."""
    ngate = numpy.zeros_like(time)
    for start, stop in closed:
        rise = numpy.clip((time - start) / 1e-9 + 0.5, 0, 1)
        fall = numpy.clip((time - stop) / 1e-9 + 0.5, 0, 1)
        ngate += SUPPLY * (rise - fall)
    return ngate, SUPPLY - ngate


def write_record(path, intervals, stop=6e-6):
    time = numpy.arange(0, stop, STEP)
    columns = [numpy.full_like(time, SUPPLY)]
    for name in SWITCHES:
        ngate, pgate = gates(time, intervals.get(name, []))
        columns += [ngate, pgate]
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.9e} {column[index]:.9e}" for column in columns) + "\n")


def run(folder, expected):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "break_time.py"), str(expected)],
                          capture_output=True, text=True, env=environment)


def breaks(result):
    assert result.returncode == 0, result.stderr
    return [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("break_ns = ")]


def test_known_breaks(tmp_path):
    write_record(tmp_path / "matrix_gates.txt", {
        "normal": [(0.2e-6, 1e-6), (2.005e-6, 6e-6)],
        "short": [(1.030e-6, 2e-6)],
        "atb_p": [(3e-6, 4e-6)],
        "atb_n": [(4.012e-6, 5e-6)],
    })
    values = breaks(run(tmp_path, 3))
    assert len(values) == 3
    for value, answer in zip(values, [30, 5, 12]):
        assert abs(value - (answer - EDGE_LOSS)) < 0.05


def test_overlap_is_negative_in_both_orders(tmp_path):
    for first, second in (("short", "inj_pos"), ("inj_pos", "short")):
        write_record(tmp_path / "matrix_gates.txt", {first: [(1e-6, 2.008e-6)], second: [(2e-6, 3e-6)]})
        values = breaks(run(tmp_path, 1))
        assert len(values) == 1
        assert abs(values[0] - (-8 - EDGE_LOSS)) < 0.05


def test_switches_of_different_groups_do_not_pair(tmp_path):
    write_record(tmp_path / "matrix_gates.txt", {"short": [(1e-6, 2e-6)], "atb_p": [(2.003e-6, 3e-6)]})
    result = run(tmp_path, 0)
    assert result.returncode == 0, result.stderr
    assert breaks(result) == []


def test_wrong_count_fails(tmp_path):
    write_record(tmp_path / "matrix_gates.txt", {"normal": [(0.2e-6, 1e-6)], "short": [(1.01e-6, 2e-6)]})
    result = run(tmp_path, 2)
    assert result.returncode != 0
    assert "1 switch changes found" in result.stderr


def test_missing_record_fails(tmp_path):
    result = run(tmp_path, 1)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "matrix_gates.txt", {"normal": [(0.2e-6, 1e-6)], "short": [(1.01e-6, 2e-6)]})
    with open(tmp_path / "matrix_gates.txt", "a") as handle:
        handle.write("7.0e-06 1.8 0.0\n")
    result = run(tmp_path, 1)
    assert result.returncode != 0
    assert "expected 26 numbers" in result.stderr
