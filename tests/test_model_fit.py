import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model_fit  # noqa: E402
import model_record  # noqa: E402
from model_fit import MeasurementError  # noqa: E402

FREQUENCY = numpy.logspace(4, 9, 201)


def one_pole(pole, gain=20.0):
    return gain / (1 + 1j * FREQUENCY / pole)


# bandwidth

def test_bandwidth_of_one_pole():
    assert model_fit.bandwidth(FREQUENCY, one_pole(8e6)) == pytest.approx(8e6, rel=0.01)


def test_bandwidth_of_two_poles_matches_the_closed_form():
    response = one_pole(12e6) / (1 + 1j * FREQUENCY / 25e6)
    expected = model_fit.two_pole_bandwidth(12e6, 25e6)
    assert model_fit.bandwidth(FREQUENCY, response) == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(10.23e6, rel=0.01)


def test_two_equal_poles():
    assert model_fit.two_pole_bandwidth(10e6, 10e6) == pytest.approx(6.436e6, rel=1e-3)


def test_bandwidth_takes_the_first_fall_after_a_peak():
    response = one_pole(5e6) * (1 + 0.8 * numpy.exp(-((numpy.log10(FREQUENCY) - 7.5) / 0.1) ** 2))
    assert model_fit.bandwidth(FREQUENCY, response) == pytest.approx(5e6, rel=0.01)


def test_bandwidth_of_a_rising_response_fails():
    with pytest.raises(MeasurementError):
        model_fit.bandwidth(FREQUENCY, 1 + FREQUENCY / 1e6)


def test_bandwidth_needs_rising_frequencies():
    with pytest.raises(MeasurementError):
        model_fit.bandwidth(FREQUENCY[::-1], one_pole(8e6))


# poles at the cascade's edge

@pytest.mark.parametrize("poles", [(4e6, 30e6), (30e6, 4e6)])
def test_edge_poles_recover_two_single_poles(poles):
    first, second = one_pole(poles[0]), one_pole(poles[1], gain=1.0)
    found_first, found_second, edge = model_fit.edge_poles(FREQUENCY, first, second)
    assert found_first == pytest.approx(poles[0], rel=0.005)
    assert found_second == pytest.approx(poles[1], rel=0.005)
    assert edge == pytest.approx(model_fit.two_pole_bandwidth(*poles), rel=0.005)


def test_edge_poles_of_a_shelved_block_reproduce_the_cascade():
    # a pole at 8 MHz with a zero at 12 MHz, as a current copy that rises with its load's capacitance,
    # whose own -3 dB point lies at 24 MHz
    shelved = (1 + 1j * FREQUENCY / 12e6) / (1 + 1j * FREQUENCY / 8e6)
    second = one_pole(25e6, gain=1.0)
    first_pole, second_pole, edge = model_fit.edge_poles(FREQUENCY, shelved, second)
    assert model_fit.bandwidth(FREQUENCY, shelved) == pytest.approx(24e6, rel=0.01)
    assert model_fit.two_pole_bandwidth(first_pole, second_pole) == pytest.approx(edge, rel=0.005)
    assert edge == pytest.approx(12.0e6, rel=0.01)
    assert first_pole == pytest.approx(15.19e6, rel=0.01)
    assert second_pole == pytest.approx(25e6, rel=0.005)


def test_edge_poles_of_a_flat_block_fail():
    with pytest.raises(MeasurementError):
        model_fit.edge_poles(FREQUENCY, one_pole(5e6), numpy.ones(len(FREQUENCY)))


def test_edge_poles_need_matching_lengths():
    with pytest.raises(MeasurementError):
        model_fit.edge_poles(FREQUENCY, one_pole(5e6), one_pole(20e6)[:-1])


# swing, slope, error

@pytest.mark.parametrize("order", [1, -1])
def test_swing_in_either_order(order):
    levels = numpy.concatenate([numpy.full(5, 0.012), numpy.linspace(0.012, 1.79, 50), numpy.full(5, 1.79)])
    assert model_fit.swing(levels[::order]) == pytest.approx((0.012, 1.79))


def test_slope_keeps_its_sign():
    common = numpy.linspace(0.2, 1.6, 15)
    assert model_fit.slope(common, 0.9 - 2e-4 * common) == pytest.approx(-2e-4, rel=1e-6)


def test_slope_of_one_point_fails():
    with pytest.raises(MeasurementError):
        model_fit.slope([0.9], [0.9])


def test_error_sign():
    assert model_fit.error_pct(9.0, 10.0) == pytest.approx(-10.0)
    assert model_fit.error_pct(11.0, 10.0) == pytest.approx(10.0)


# common-mode zero

@pytest.mark.parametrize("common_gain, zero", [(1e-3, 200e3), (-1e-3, -200e3), (-1e-3, 200e3), (2e-4, -50e3)])
def test_common_zero_recovers_gain_and_sign(common_gain, zero):
    poles = (1 + 1j * FREQUENCY / 12e6) * (1 + 1j * FREQUENCY / 25e6)
    differential = 20 / poles
    common = common_gain * (1 + 1j * FREQUENCY / zero) / poles
    fitted, local = model_fit.common_zero(FREQUENCY, differential, common, 20, common_gain, 2e6)
    assert fitted == pytest.approx(zero, rel=0.02)
    assert local == pytest.approx(abs(common_gain), rel=0.02)


def test_common_zero_needs_a_gain():
    common = 1e-3 * (1 + 1j * FREQUENCY / 1e5)
    with pytest.raises(MeasurementError):
        model_fit.common_zero(FREQUENCY, numpy.full(len(FREQUENCY), 20.0), common, 20, 0.0, 2e6)


# noise

def test_noise_density_recovers_white_and_flicker():
    frequency = numpy.logspace(3, 7, 81)
    density = numpy.sqrt(2e-15 + 1.2e-10 / frequency)
    white, flicker = model_fit.noise_density(frequency, density, 1e6)
    assert white == pytest.approx(2e-15, rel=0.01)
    assert flicker == pytest.approx(1.2e-10, rel=0.01)


def test_white_noise_alone_has_no_flicker():
    frequency = numpy.logspace(3, 7, 81)
    white, flicker = model_fit.noise_density(frequency, numpy.full(81, 4e-8), 1e6)
    assert white == pytest.approx(1.6e-15, rel=1e-6)
    assert flicker == pytest.approx(0.0, abs=1e-20)


def test_noise_with_a_zero_point_fails():
    frequency = numpy.logspace(3, 7, 81)
    density = numpy.full(81, 4e-8)
    density[3] = 0
    with pytest.raises(MeasurementError):
        model_fit.noise_density(frequency, density, 1e6)


# files and logs

def test_read_complex():
    frequency, response = model_fit.read_complex(os.path.join(CASES, "response.txt"), "frequency", "v(out)")
    assert list(frequency) == [1e4, 1e6, 1e7]
    assert response[2] == pytest.approx(10 - 10j)


@pytest.mark.parametrize("name", ["garbled.txt", "not_a_number.txt", "header_only.txt", "missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasurementError):
        model_fit.read_table(os.path.join(CASES, name), ["time", "v(out)"])


def test_missing_column_fails():
    with pytest.raises(MeasurementError):
        model_fit.read_table(os.path.join(CASES, "response.txt"), ["frequency", "v(sum)"])


def test_real_read_of_a_complex_column_fails():
    with pytest.raises(MeasurementError):
        model_fit.read_table(os.path.join(CASES, "response.txt"), ["frequency", "v(out)"])


def test_log_errors():
    with open(os.path.join(CASES, "failed_run.log")) as handle:
        found = model_fit.log_errors(handle.read())
    assert any("Transient op" in line for line in found)
    assert any("Timestep too small" in line for line in found)
    with open(os.path.join(CASES, "clean_run.log")) as handle:
        assert model_fit.log_errors(handle.read()) == []


def test_bench_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_bench.py")],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "bw_error_pct" not in done.stdout


# load-step record

def record_signals(gain=20.0, offset_a=0.0):
    time = numpy.arange(0, model_record.STOP_S + 1e-7, 1e-7)
    index = numpy.minimum((time // model_record.STEP_S).astype(int), len(model_record.LOADS_A) - 1)
    current = numpy.array(model_record.LOADS_A)[index]
    reference = numpy.full_like(time, 0.9)
    out = reference + gain * model_record.SHUNT_OHM * (current + offset_a)
    rail = model_record.RAIL_V - 6e-3 * current
    return time, out, out.copy(), rail, current, reference


def test_record_figures_known_answer():
    time, out, flat, rail, current, reference = record_signals(offset_a=0.01)
    values = model_record.figures(time, out, flat, rail, current, reference, 20.0)
    assert values["settled_error_ma"] == pytest.approx(10.0, rel=1e-3)
    assert values["rail_droop_mv"] == pytest.approx(1e3 * 6e-3 * max(model_record.LOADS_A), rel=1e-3)
    assert values["common_mode_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_record_reads_with_the_bench_gain():
    time, out, flat, rail, current, reference = record_signals(gain=20.0)
    values = model_record.figures(time, out, flat, rail, current, reference, 10.0)
    assert values["peak_read_a"] == pytest.approx(2 * max(model_record.LOADS_A), rel=1e-3)


def test_short_record_fails():
    time, out, flat, rail, current, reference = record_signals()
    cut = len(time) // 2
    with pytest.raises(MeasurementError):
        model_record.figures(time[:cut], out[:cut], flat[:cut], rail[:cut], current[:cut], reference[:cut], 20.0)


def test_flat_parameters_drop_the_common_mode_gain():
    line = ".model indrailsense_fit indrailsense gain=20.07 cm_gain=-0.000132 cm_zero_hz=-167036"
    flat = model_record.flat_parameters(line)
    assert "cm_gain=0" in flat.split()
    assert "cm_gain=-0.000132" not in flat
    assert "cm_zero_hz=-167036" in flat
    with pytest.raises(MeasurementError):
        model_record.flat_parameters("gain=20")


def test_record_without_a_bench_run_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_record.py"), str(tmp_path / "none"),
                           str(tmp_path / "record"), str(tmp_path / "record.png")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "record.png").exists()
