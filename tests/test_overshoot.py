import math

import numpy
from stepping import toggled

STEP = 1e-9
NATURAL = 2 * math.pi * 10e6


def expected(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def second_order(elapsed, damping):
    """Unit step response of a second-order system with damping below 1."""
    damped = NATURAL * math.sqrt(1 - damping ** 2)
    phase = math.acos(damping)
    return 1 - numpy.exp(-damping * NATURAL * elapsed) * numpy.sin(damped * elapsed + phase) / math.sqrt(1 - damping ** 2)


def response(edges, dampings, amplitude=0.2, stop=4e-6):
    """Second-order output and a +-10 mV input that toggles at each edge."""
    def settle(elapsed, level, target, number):
        return level + (target - level) * second_order(elapsed, dampings[number])
    return toggled(edges, settle, amplitude, stop, STEP)


def test_known_answer(tmp_path, helpers):
    write, run, figures = helpers
    time, output, differential = response([1e-6, 2.5e-6], [0.5, 0.5])
    write(tmp_path / "top_out.txt", time, output, differential)
    result = run("settling.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result, "overshoot_pct")
    assert len(values) == 2
    for value in values:
        assert abs(value - expected(0.5)) < 0.3


def test_unequal_steps_in_both_orders(tmp_path, helpers):
    write, run, figures = helpers
    for dampings in ([0.5, 0.3], [0.3, 0.5]):
        time, output, differential = response([1e-6, 2.5e-6], dampings)
        write(tmp_path / "top_out.txt", time, output, differential)
        values = figures(run("settling.py", tmp_path), "overshoot_pct")
        assert len(values) == 2
        for value, damping in zip(values, dampings):
            assert abs(value - expected(damping)) < 0.3


def test_inverted_output(tmp_path, helpers):
    write, run, figures = helpers
    time, output, differential = response([1e-6, 2.5e-6], [0.3, 0.3], amplitude=-0.2)
    write(tmp_path / "top_out.txt", time, output, differential)
    values = figures(run("settling.py", tmp_path), "overshoot_pct")
    assert len(values) == 2
    for value in values:
        assert abs(value - expected(0.3)) < 0.3


def test_monotonic_step_reads_zero(tmp_path, helpers):
    write, run, figures = helpers
    time, output, differential = response([1e-6, 2.5e-6], [0.5, 0.5])
    edge = time >= 1e-6
    output[edge] = 0.7 + 0.4 * (1 - numpy.exp(-(time[edge] - 1e-6) / 20e-9))
    later = time >= 2.5e-6
    output[later] = 1.1 - 0.4 * (1 - numpy.exp(-(time[later] - 2.5e-6) / 20e-9))
    write(tmp_path / "top_out.txt", time, output, differential)
    values = figures(run("settling.py", tmp_path), "overshoot_pct")
    assert values == [0.0, 0.0]


def test_missing_file_fails(tmp_path, helpers):
    _, run, _ = helpers
    result = run("settling.py", tmp_path)
    assert result.returncode != 0
    assert "overshoot_pct" not in result.stdout


def test_garbled_value_fails(tmp_path, helpers):
    write, run, _ = helpers
    time, output, differential = response([1e-6, 2.5e-6], [0.5, 0.5])
    write(tmp_path / "top_out.txt", time, output, differential)
    text = (tmp_path / "top_out.txt").read_text().splitlines()
    text[1200] = text[1200].replace("e-", "e*", 1)
    (tmp_path / "top_out.txt").write_text("\n".join(text) + "\n")
    result = run("settling.py", tmp_path)
    assert result.returncode != 0
    assert "overshoot_pct" not in result.stdout
