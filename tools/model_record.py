import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from model_fit import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# core rail: regulator, package inductance, shunt, decoupling and a stepped load
RAIL_V = 0.95
SHUNT_OHM = 5e-3
PACKAGE_H = 100e-12
PACKAGE_OHM = 1e-3
DECOUPLING_F = 1e-6
DECOUPLING_OHM = 2e-3
STEP_S = 50e-6
EDGE_S = 100e-9
LOADS_A = [1.0, 4.0, 2.0, 6.0, 1.5, 5.0, 3.0, 6.5, 1.0, 3.5, 5.5, 2.5, 6.0, 1.0, 4.5, 2.0,
           6.5, 3.0, 1.5, 5.0, 2.5, 6.0, 1.0, 4.0]
STOP_S = STEP_S * len(LOADS_A)
REFERENCE_V = 0.9

DECK = """* load-step telemetry record on the model
.include {parameters}
.model indrailsense_flat indrailsense {flat}
vsupply vdd 0 {vdd}
vreference vref_source 0 {reference}
rreference vref_source vref 10

* regulator, package and shunt, then the core rail with its decoupling and load
vregulator regulator 0 {rail}
rpackage regulator package {package_ohm}
lpackage package shunt_high {package_h}
rshunt shunt_high rail {shunt}
cdecoupling rail decoupling_esr {decoupling}
resr decoupling_esr 0 {decoupling_ohm}
iload rail 0 pwl({load})

* the same sense lines into two copies: fitted, and with no common-mode gain
rinp shunt_high inp 50
rinn rail inn 50
nmodel vdd 0 inp inn vref out indrailsense_fit
nflat vdd 0 inp inn vref out_flat indrailsense_flat
cout out 0 2p
cout_flat out_flat 0 2p

.control
pre_osdi {osdi}
tran 10n {stop} 0 20n
wrdata record.txt v(out) v(out_flat) v(rail) i(lpackage) v(vref)
.endc
.end
"""


def load_pwl():
    points = [(0.0, LOADS_A[0])]
    for index in range(1, len(LOADS_A)):
        edge = index * STEP_S
        points += [(edge, LOADS_A[index - 1]), (edge + EDGE_S, LOADS_A[index])]
    return " ".join(f"{time:.9g} {current:.6g}" for time, current in points)


def flat_parameters(parameter_line):
    words = parameter_line.split()
    if len(words) < 4 or words[0].lower() != ".model":
        raise MeasurementError("the parameter file holds no .model line")
    kept = [word for word in words[3:] if not word.startswith("cm_gain=")]
    return " ".join(kept + ["cm_gain=0"])


def figures(time, out, flat, rail, current, reference, gain):
    """Telemetry figures: the current read from OUT against the shunt current at the end of
    every load step, the rail droop after each step, and what the common-mode path adds."""
    if not len(time) or time[-1] < STOP_S * 0.99:
        raise MeasurementError("the record ends early")
    read = (out - reference) / (gain * SHUNT_OHM)
    ends = [index * STEP_S - 1e-6 for index in range(1, len(LOADS_A) + 1)]
    samples = [int(np.searchsorted(time, moment)) for moment in ends]
    settled = [abs(np.interp(moment, time, read) - np.interp(moment, time, current)) for moment in ends]
    if min(samples) == 0:
        raise MeasurementError("the record has no points before the first step ends")
    droop = RAIL_V - np.min(rail[time > STEP_S * 0.5])
    return {
        "record_ms": time[-1] * 1e3,
        "load_steps": len(LOADS_A) - 1,
        "settled_error_ma": 1e3 * max(settled),
        "rail_droop_mv": 1e3 * droop,
        "common_mode_error_mv": 1e3 * float(np.max(np.abs(out - flat))),
        "peak_read_a": float(np.max(read)),
        "peak_shunt_a": float(np.max(current)),
    }


def plot(path, time, read, current, rail):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    upper.plot(1e3 * time, current, label="shunt current", linewidth=0.8)
    upper.plot(1e3 * time, read, label="read from OUT", linewidth=0.8, linestyle="--")
    upper.set_ylabel("A")
    upper.legend(loc="upper right", fontsize=7)
    lower.plot(1e3 * time, rail, linewidth=0.8)
    lower.set_ylabel("core rail (V)")
    lower.set_xlabel("time (ms)")
    figure.suptitle("Load-step record on the Verilog-A model, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", help="folder of a model bench run at one corner")
    parser.add_argument("out", help="folder for the record")
    parser.add_argument("png", help="plot of the record")
    arguments = parser.parse_args()

    bench = Path(arguments.bench).resolve()
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parameter_line = (bench / "indrailsense_parameters.spice").read_text().strip()
        gain = float(next(word.split("=")[1] for word in parameter_line.split() if word.startswith("gain=")))
        osdi = bench / "indrailsense.osdi"
        if not osdi.is_file():
            raise MeasurementError(f"{osdi} is missing")
        deck = DECK.format(parameters=bench / "indrailsense_parameters.spice", flat=flat_parameters(parameter_line),
                           vdd=1.8, reference=REFERENCE_V, rail=RAIL_V, package_ohm=PACKAGE_OHM,
                           package_h=PACKAGE_H, shunt=SHUNT_OHM, decoupling=DECOUPLING_F,
                           decoupling_ohm=DECOUPLING_OHM, load=load_pwl(), osdi=osdi, stop=STOP_S)
        (folder / "record.sp").write_text(deck)
        (folder / ".spiceinit").write_text("set num_threads=1\nset wr_vecnames\nset wr_singlescale\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        done = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=1800)
        (folder / "record.log").write_text(done.stdout + done.stderr)
        errors = model_fit.log_errors(done.stdout + done.stderr)
        if done.returncode != 0 or errors:
            raise MeasurementError(f"ngspice record failed: {'; '.join(errors[:3]) or done.returncode}")
        table = model_fit.read_table(folder / "record.txt",
                                     ["time", "v(out)", "v(out_flat)", "v(rail)", "i(lpackage)", "v(vref)"])
        values = figures(table["time"], table["v(out)"], table["v(out_flat)"], table["v(rail)"],
                         table["i(lpackage)"], table["v(vref)"], gain)
    except (MeasurementError, OSError, StopIteration, ValueError, subprocess.TimeoutExpired) as problem:
        print(f"model_record: {problem}", file=sys.stderr)
        return 1

    read = (table["v(out)"] - table["v(vref)"]) / (gain * SHUNT_OHM)
    plot(arguments.png, table["time"], read, table["i(lpackage)"], table["v(rail)"])
    lines = [f"{name} = {value:.5g}" for name, value in values.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"model_record: wrote the plot {arguments.png}, generated by this script from the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
