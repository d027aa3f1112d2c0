"""Generates the datasheet figures doc/dcgain.png, doc/ac.png, doc/step.png and
doc/cmrr_frequency.png from the wrdata files that `make plots` leaves in its run
folders. doc/input_stage.png is drawn by layout/input_stage.py.

    python3 tools/plots.py build/plots doc
"""

import glob
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, read_columns

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
DCGAIN_STEP = 0.07
SOFTWARE = {"Software": "tools/plots.py"}


def run_folder(root, bench, corner):
    """The one run folder of a bench at a corner under root/*/spec."""
    matches = sorted(glob.glob(os.path.join(root, "*", "spec", bench, corner)))
    if len(matches) != 1:
        raise WaveformError(f"{bench} at {corner}: expected one run folder under {root}, found {len(matches)}")
    return matches[0]


def sample_folders(root, bench, corner):
    """The run folders of samples 1 to N of a bench at a corner, in order."""
    found = {}
    for path in glob.glob(os.path.join(root, "*", "spec", bench, f"{corner}_sample_*")):
        number = path.rsplit("_", 1)[1]
        if not number.isdigit() or int(number) in found:
            raise WaveformError(f"{path}: unexpected or repeated sample folder")
        found[int(number)] = path
    if not found or sorted(found) != list(range(1, len(found) + 1)):
        raise WaveformError(f"{bench} at {corner}: samples under {root} are missing or not numbered from 1")
    return [found[number] for number in sorted(found)]


def dcgain(folder):
    """Common mode and gain at the moments the dcgain bench reads.

    The bench ramps the common mode from 5 us and reads OUT every 2 us at both
    signs of full scale, until 1 us before the end of the record.
    """
    time_low, (out_low, common_low) = read_columns(os.path.join(folder, "dcgain_low.txt"), 2)
    time_high, (out_high, _) = read_columns(os.path.join(folder, "dcgain_high.txt"), 2)
    end = min(time_low[-1], time_high[-1]) - 1e-6
    moments = numpy.arange(5e-6, end + 1e-9, 2e-6)
    if len(moments) < 2:
        raise WaveformError(f"{folder}: the dcgain record ends before the ramp")
    common = numpy.interp(moments, time_low, common_low)
    gain = (numpy.interp(moments, time_high, out_high) - numpy.interp(moments, time_low, out_low)) / DCGAIN_STEP
    return common, gain


def ac_responses(folder):
    """Common mode, frequency and |OUT/Vd| of every ac_response_K.txt.

    The ac bench writes K = 0, 1, ... at 0.2 V + K * 0.1 V, so a gap in K means a
    lost common mode.
    """
    names = glob.glob(os.path.join(folder, "ac_response_*.txt"))
    numbers = sorted(int(os.path.basename(name)[12:-4]) for name in names
                     if os.path.basename(name)[12:-4].isdigit())
    if not numbers:
        raise WaveformError(f"{folder}: no ac_response_K.txt")
    if numbers != list(range(len(numbers))) or len(numbers) != len(names):
        raise WaveformError(f"{folder}: ac_response files are not numbered 0 to {len(names) - 1}")
    responses = []
    for number in numbers:
        frequency, (magnitude,) = read_columns(os.path.join(folder, f"ac_response_{number}.txt"), 1)
        responses.append((0.2 + 0.1 * number, numpy.array(frequency), numpy.array(magnitude)))
    return responses


def cmrr_frequency(folder):
    """Frequency, common-mode gain and CMRR, both in dB."""
    frequency, (common_gain, rejection) = read_columns(os.path.join(folder, "cmrr_frequency.txt"), 2)
    return numpy.array(frequency), numpy.array(common_gain), numpy.array(rejection)


def step(folder, start=8e-6, stop=11.5e-6):
    """Time, OUT and the differential input of the top bench inside [start, stop]."""
    time, (out, differential) = read_columns(os.path.join(folder, "top_out.txt"), 2)
    time = numpy.array(time)
    inside = (time >= start) & (time <= stop)
    if time[-1] < stop or not inside.any():
        raise WaveformError(f"{folder}: the top record does not reach {stop * 1e6:g} us")
    return time[inside], numpy.array(out)[inside], numpy.array(differential)[inside]


def figure(pyplot, width=6.0, height=3.4):
    return pyplot.subplots(figsize=(width, height), dpi=100)


def save(pyplot, axes, path):
    axes.grid(True, which="both", linewidth=0.3)
    axes.figure.tight_layout()
    axes.figure.savefig(path, metadata=SOFTWARE)
    pyplot.close(axes.figure)


def plot_dcgain(pyplot, root, target):
    common, gain = dcgain(run_folder(root, "dcgain", "tt"))
    _, axes = figure(pyplot)
    axes.plot(common, gain, marker=".", color=COLOURS["tt"], label="tt")
    for limit in (19.7, 20.3):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("gain (V/V)")
    axes.set_title("Full-scale gain over common mode, dcgain bench", fontsize=10)
    axes.legend(fontsize=8)
    save(pyplot, axes, os.path.join(target, "dcgain.png"))


def plot_ac(pyplot, root, target):
    _, axes = figure(pyplot)
    for corner in CORNERS:
        for number, (_, frequency, magnitude) in enumerate(ac_responses(run_folder(root, "ac", corner))):
            axes.semilogx(frequency, 20 * numpy.log10(magnitude), color=COLOURS[corner], linewidth=0.6,
                          label=corner if number == 0 else None)
    axes.axvline(5e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(1e5, 3e8)
    axes.set_ylim(-20, 30)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("OUT/Vd into 2 pF, every 0.1 V of common mode, ac bench", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    save(pyplot, axes, os.path.join(target, "ac.png"))


def plot_step(pyplot, root, target):
    time, out, differential = step(run_folder(root, "top", "tt"))
    figure_, panels = pyplot.subplots(1, 2, figsize=(6.0, 3.2), dpi=100, sharey=True)
    for axes, edge, name in ((panels[0], 8.5e-6, "rising"), (panels[1], 10e-6, "falling")):
        inside = (time >= edge - 0.1e-6) & (time <= edge + 0.5e-6)
        shown = (time[inside] - edge) * 1e9
        axes.plot(shown, out[inside], color=COLOURS["tt"], linewidth=0.9, label="OUT")
        axes.plot(shown, 0.9 + 20 * differential[inside], color="grey", linestyle="--", linewidth=0.8,
                  label="0.9 V + 20 Vd")
        axes.set_xlabel(f"time from the {name} step (ns)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("voltage (V)")
    panels[0].legend(fontsize=8, loc="center right")
    figure_.suptitle("20 mV input steps at 0.9 V common mode, top bench", fontsize=10)
    figure_.tight_layout()
    figure_.savefig(os.path.join(target, "step.png"), metadata=SOFTWARE)
    pyplot.close(figure_)


def plot_cmrr(pyplot, root, target):
    _, axes = figure(pyplot)
    for number, folder in enumerate(sample_folders(root, "cmrr_frequency", "tt")):
        frequency, _, rejection = cmrr_frequency(folder)
        axes.semilogx(frequency, rejection, color="tab:grey", linewidth=0.5,
                      label="30 mismatch samples" if number == 0 else None)
    frequency, common_gain, rejection = cmrr_frequency(run_folder(root, "cmrr_frequency", "tt"))
    axes.semilogx(frequency, rejection, color=COLOURS["tt"], label="CMRR, nominal")
    axes.semilogx(frequency, common_gain, color="tab:green", label="common-mode gain, nominal")
    axes.axhline(50, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB")
    axes.set_title("CMRR at 0.9 V common mode, cmrr_frequency bench at tt", fontsize=10)
    axes.legend(fontsize=7, loc="center left")
    save(pyplot, axes, os.path.join(target, "cmrr_frequency.png"))


def main(arguments):
    if len(arguments) != 2:
        print("usage: plots.py RUN_ROOT TARGET_FOLDER", file=sys.stderr)
        return 2
    root, target = arguments
    os.makedirs(target, exist_ok=True)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        for plot in (plot_dcgain, plot_ac, plot_step, plot_cmrr):
            plot(pyplot, root, target)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
