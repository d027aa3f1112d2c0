import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plots
from waveform import WaveformError

CASES = os.path.join(ROOT, "tests", "cases", "plots")


def ramp_record(step, output_at):
    """The dcgain bench's record at 1.8 V: 5 us at 0.2 V, then 10 mV/us up to 1.6 V."""
    end = 5e-6 + 140e-6 + 1e-6
    time = numpy.append(numpy.arange(0, end - step / 2, step), end)
    common = numpy.clip(0.2 + (time - 5e-6) * 1e4, 0.2, 1.6)
    return time, output_at(common), common


def gain_at(common):
    return 19.8 + 0.5 * (common - 0.2)


def write_dcgain(folder, write, low_step=0.5e-6, high_step=0.37e-6):
    time, out, common = ramp_record(low_step, lambda cm: 0.9 - 0.035 * gain_at(cm))
    write(folder / "dcgain_low.txt", time, out, common)
    time, out, common = ramp_record(high_step, lambda cm: 0.9 + 0.035 * gain_at(cm))
    write(folder / "dcgain_high.txt", time, out, common)


def write_ac(folder, write, count, pole=8e6):
    frequency = numpy.logspace(4, 9, 201)
    for number in range(count):
        magnitude = (20 + number) / numpy.sqrt(1 + (frequency / pole) ** 2)
        write(folder / f"ac_response_{number}.txt", frequency, magnitude)


def write_top(folder, write, stop=11.5e-6):
    time = numpy.arange(0, stop + 0.5e-9, 1e-9)
    differential = numpy.where((time >= 8.5e-6) & (time < 10e-6), 0.01, -0.01)
    write(folder / "top_out.txt", time, 0.9 + 20 * differential, differential)


def run_tree(root, write):
    folders = {}
    for group, bench, corner in [("tt", "dcgain", "tt"), ("tt", "top", "tt"), ("design", "cmrr_frequency", "tt")] + \
            [("ac", "ac", corner) for corner in plots.CORNERS]:
        folder = root / group / "spec" / bench / corner
        folder.mkdir(parents=True)
        folders[bench, corner] = folder
    write_dcgain(folders["dcgain", "tt"], write)
    write_top(folders["top", "tt"], write)
    for corner in plots.CORNERS:
        write_ac(folders["ac", corner], write, 3)
    with open(os.path.join(CASES, "cmrr_frequency.txt")) as source:
        case = source.read()
    (folders["cmrr_frequency", "tt"] / "cmrr_frequency.txt").write_text(case)
    for number in (1, 2, 3):
        folder = root / "design_samples" / "spec" / "cmrr_frequency" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "cmrr_frequency.txt").write_text(case)
    return folders


def test_dcgain_known_answer(tmp_path, helpers):
    write, _, _ = helpers
    write_dcgain(tmp_path, write)
    common, gain = plots.dcgain(str(tmp_path))
    assert len(common) == 71
    assert numpy.allclose(common, 0.2 + 0.02 * numpy.arange(71), atol=1e-6)
    assert numpy.allclose(gain, gain_at(common), atol=2e-3)


def test_dcgain_sign_follows_the_files(tmp_path, helpers):
    write, _, _ = helpers
    write_dcgain(tmp_path, write)
    low = (tmp_path / "dcgain_low.txt").read_text()
    high = (tmp_path / "dcgain_high.txt").read_text()
    (tmp_path / "dcgain_low.txt").write_text(high)
    (tmp_path / "dcgain_high.txt").write_text(low)
    _, gain = plots.dcgain(str(tmp_path))
    assert numpy.allclose(gain, -gain_at(0.2 + 0.02 * numpy.arange(71)), atol=2e-3)


def test_ac_common_mode_and_magnitude(tmp_path, helpers):
    write, _, _ = helpers
    write_ac(tmp_path, write, 3)
    responses = plots.ac_responses(str(tmp_path))
    assert [round(common, 6) for common, _, _ in responses] == [0.2, 0.3, 0.4]
    for number, (_, frequency, magnitude) in enumerate(responses):
        assert magnitude[0] == pytest.approx(20 + number, rel=1e-3)
        corner = numpy.interp(8e6, frequency, magnitude)
        assert corner == pytest.approx((20 + number) / numpy.sqrt(2), rel=2e-2)


def test_cmrr_columns_in_order():
    frequency, common_gain, rejection = plots.cmrr_frequency(CASES)
    assert len(frequency) == 12
    assert frequency[0] == pytest.approx(1e3)
    assert common_gain[0] == pytest.approx(-86.0)
    assert rejection[0] == pytest.approx(112.0)
    assert rejection[-1] == pytest.approx(90.0)


def test_step_window(tmp_path, helpers):
    write, _, _ = helpers
    write_top(tmp_path, write)
    time, out, differential = plots.step(str(tmp_path))
    assert time[0] >= 8e-6 and time[-1] <= 11.5e-6
    assert out[numpy.argmin(abs(time - 9e-6))] == pytest.approx(1.1)
    assert differential[numpy.argmin(abs(time - 11e-6))] == pytest.approx(-0.01)


def test_short_top_record_fails(tmp_path, helpers):
    write, _, _ = helpers
    write_top(tmp_path, write, stop=10.5e-6)
    with pytest.raises(WaveformError):
        plots.step(str(tmp_path))


def test_missing_files_fail(tmp_path):
    with pytest.raises(WaveformError):
        plots.dcgain(str(tmp_path))
    with pytest.raises(WaveformError):
        plots.ac_responses(str(tmp_path))
    with pytest.raises(WaveformError):
        plots.cmrr_frequency(str(tmp_path))


def test_gap_in_ac_files_fails(tmp_path, helpers):
    write, _, _ = helpers
    write_ac(tmp_path, write, 3)
    os.remove(tmp_path / "ac_response_1.txt")
    with pytest.raises(WaveformError):
        plots.ac_responses(str(tmp_path))


def test_garbled_files_fail(tmp_path, helpers):
    write, _, _ = helpers
    write_dcgain(tmp_path, write)
    lines = (tmp_path / "dcgain_low.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "dcgain_low.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        plots.dcgain(str(tmp_path))

    (tmp_path / "cmrr_frequency.txt").write_text(" 1.0e+03 -8.6e+01\n" * 20)
    with pytest.raises(WaveformError):
        plots.cmrr_frequency(str(tmp_path))


def test_run_folder_must_be_unique(tmp_path):
    with pytest.raises(WaveformError):
        plots.run_folder(str(tmp_path), "ac", "tt")
    (tmp_path / "one" / "spec" / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "two" / "spec" / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(WaveformError):
        plots.run_folder(str(tmp_path), "ac", "tt")


def test_samples_in_order_and_without_gaps(tmp_path):
    for number in (1, 2, 10):
        (tmp_path / "runs" / "spec" / "noise" / f"tt_sample_{number}").mkdir(parents=True)
    with pytest.raises(WaveformError):
        plots.sample_folders(str(tmp_path), "noise", "tt")
    for number in range(3, 10):
        (tmp_path / "runs" / "spec" / "noise" / f"tt_sample_{number}").mkdir(parents=True)
    folders = plots.sample_folders(str(tmp_path), "noise", "tt")
    assert [int(folder.rsplit("_", 1)[1]) for folder in folders] == list(range(1, 11))


def test_main_writes_small_pictures(tmp_path, helpers):
    write, _, _ = helpers
    run_tree(tmp_path / "runs", write)
    assert plots.main([str(tmp_path / "runs"), str(tmp_path / "doc")]) == 0
    for name in ("dcgain", "ac", "step", "cmrr_frequency"):
        path = tmp_path / "doc" / f"{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000


def test_main_fails_on_a_missing_corner(tmp_path, helpers):
    write, _, _ = helpers
    folders = run_tree(tmp_path / "runs", write)
    for name in os.listdir(folders["ac", "ss_hot"]):
        os.remove(folders["ac", "ss_hot"] / name)
    assert plots.main([str(tmp_path / "runs"), str(tmp_path / "doc")]) == 1
