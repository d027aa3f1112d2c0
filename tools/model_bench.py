import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from model_fit import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice/indrailsense_core.spice"
INPUT_STAGE = ROOT / "spice/input_stage.spice"
HARNESS = ROOT / "benches/harness.spice"
SOURCES = ROOT / "benches/sources.spice"
MODEL = ROOT / "model/indrailsense.va"
PARAMETERS = "indrailsense_parameters.spice"
OSDI = "indrailsense.osdi"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set wr_vecnames
set wr_singlescale
"""

# core lines that make up each block run, by instance name
FRONT_END = ("xbias", "xinput", "xddcc", "xr3", "cwzp", "cwzn", "cwvref")
OUTPUT_AMPLIFIER = ("xbias", "xddcc", "xr3", "xhold_p", "xhold_n", "xopamp", "xr4", "xc4", "cwsum", "cwout")

# the common-mode zero and the noise are fitted below the core's bandwidth
COMMON_FIT_HZ = 2e6
NOISE_FIT_HZ = 1e6


def core_body():
    """The core's own subcircuit with its include dropped, because deck() includes the input stage itself."""
    lines = CORE.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise MeasurementError(f"{CORE} has continuation lines, which the block selection does not follow")
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def core_lines(prefixes):
    body = core_body().splitlines()
    start = next(k for k, line in enumerate(body) if line.lower().startswith(".subckt indrailsense_core"))
    chosen = []
    for line in body[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if words and any(words[0].lower() == prefix or re.fullmatch(re.escape(prefix) + r"[a-z]", words[0].lower())
                         for prefix in prefixes):
            chosen.append(line)
    found = {prefix for prefix in prefixes for line in chosen
             if re.fullmatch(re.escape(prefix) + r"[a-z]?", line.split()[0].lower())}
    missing = set(prefixes) - found
    if missing:
        raise MeasurementError(f"the core has no {', '.join(sorted(missing))}")
    return "\n".join(chosen) + "\n"


def harness():
    """benches/harness.spice with its includes written out, because decks run in the bench folder."""
    text = []
    for line in HARNESS.read_text().splitlines():
        if line.lower().startswith(".include"):
            text.append((ROOT / line.split()[1].strip("'\"")).read_text())
        else:
            text.append(line)
    return "\n".join(text) + "\n"


def deck(title, body, header, netlist):
    """signoff's netlist holds the drawn leaves, and the input stage that joins them is included here."""
    return f"{title}\n.include {header}\n.include {netlist}\n.include {INPUT_STAGE}\n{body}\n.end\n"


FRONT_END_DECK = """
.subckt front_end vdd vss pd yp yn vref sum
{lines}.ends

vsupply vdd 0 {{vdd}}
vreference vref_source 0 {{vref}}
rreference vref_source vref 10
vpd pd 0 0

* y pair about vref, z held at the reference
vcenter center 0 {{vref}}
vyp yp center dc 0 ac 0.5
vyn center yn dc 0 ac 0.5
vsum sum vref_source 0
xfront vdd 0 pd yp yn vref sum front_end

.control
op
ac dec 40 10k 1g
wrdata front_end.txt i(vsum)
.endc
"""

OUTPUT_AMPLIFIER_DECK = """
.subckt output_amplifier vdd vss pd vref zn zp sum out
{lines}.ends

vsupply vdd 0 {{vdd}}
vreference vref_source 0 {{vref}}
rreference vref_source vref 10
vpd pd 0 0

* current into the summing node, then into the output. the ddcc stays on sum
* with its y inputs at the reference, because its z capacitance loads the loop.
isum 0 sum dc 0 ac 1
iout 0 out dc 0 ac 0
cout out 0 2p
xoutput vdd 0 pd vref vref_source vref_source sum out output_amplifier

.control
op
ac dec 40 10k 1g
wrdata output_amplifier.txt v(out)
alter isum acmag = 0
alter iout acmag = 1
ac dec 10 10k 100k
wrdata output_impedance.txt v(out)
.endc
"""

CORE_DECK = """
{core}
{harness}
* one transient: the swing from -60 mV to +60 mV in 10 us at 0.9 V, then the
* common mode from 0.2 V to vdd - 0.2 V at 20 mV/us, slow enough to be static
vshunt shunt_base 0 dc 0.9 ac 0
vramp common shunt_base dc 0 pwl(0 0 20u 0 21u -0.7 25u -0.7 {{25u + (vdd - 0.4) * 50u}} {{vdd - 1.1}})
vdiff inp_source drive dc 0 ac 0.5
vdrive drive common dc 0 pwl(0 -0.03 5u -0.03 15u 0.03 20u 0.03 21u 0)
xdut vdd 0 inp inn vref vcm out atb pd en_normal en_short en_inj_pos en_inj_neg en_atb_p en_atb_n indrailsense_core

.control
op
let supply_current = -i(vsupply)
let ramp_end = 25e-6 + (v(vdd) - 0.4) * 50e-6
wrdata core_supply.txt supply_current

* vdiff is half of the differential input
noise v(out) vdiff dec 20 1k 10meg
setplot noise1
wrdata core_noise.txt inoise_spectrum

* gain and offset at 0.9 V
dc vdiff -0.0175 0.0175 0.0175
wrdata core_gain.txt v(out) v(vref_source)

* differential and common-mode responses
ac dec 40 10k 1g
wrdata core_differential.txt v(out)
alter vdiff acmag = 0
alter vshunt acmag = 1
ac dec 40 10k 1g
wrdata core_common_ac.txt v(out)

tran 0.2u $&op1.ramp_end 0 0.2u
wrdata core_ramps.txt v(out) v(common) v(drive)
.endc
"""

MODEL_DECK = """
.include {parameters}
vsupply vdd 0 {{vdd}}
{sources}
vshunt common 0 dc 0.9
vdiff inp_source common dc 0 ac 0.5
nmodel vdd 0 inp inn vref out indrailsense_fit
cout out 0 2p

.control
pre_osdi {osdi}
op
noise v(out) vdiff dec 20 1k 10meg
setplot noise1
wrdata model_noise.txt inoise_spectrum
ac dec 40 10k 1g
wrdata model_differential.txt v(out)
.endc
"""


def run_spice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = model_fit.log_errors(log)
    if done.returncode != 0 or errors:
        reason = "; ".join(errors[:3]) or f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice {name} failed: {reason}")


def compile_model(folder):
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(folder / OSDI)], capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / OSDI).is_file():
        raise MeasurementError(f"openvaf failed: {done.stderr.strip()[-300:]}")


def parameter_line(parameters):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model indrailsense_fit indrailsense {words}\n"


def block_poles(folder, header, netlist):
    run_spice(folder, "front_end", deck("* front end from y to the ddcc z current",
                                        FRONT_END_DECK.format(lines=core_lines(FRONT_END)), header, netlist))
    frequency, current = model_fit.read_complex(folder / "front_end.txt", "frequency", "i(vsum)")

    run_spice(folder, "output_amplifier", deck("* output amplifier with r4, c4 and 2 pF, from a current into sum",
                                               OUTPUT_AMPLIFIER_DECK.format(lines=core_lines(OUTPUT_AMPLIFIER)),
                                               header, netlist))
    output_frequency, transimpedance = model_fit.read_complex(folder / "output_amplifier.txt", "frequency", "v(out)")
    if len(output_frequency) != len(frequency) or not np.allclose(output_frequency, frequency):
        raise MeasurementError("the two block runs differ in frequency")

    # the front end's z current rises with the capacitance on x above its first pole, so its own -3 dB point
    # overstates that pole. each block's pole is taken from its magnitude where the two blocks together fall 3 dB.
    pole1, pole2, _ = model_fit.edge_poles(frequency, current, transimpedance)
    _, impedance = model_fit.read_complex(folder / "output_impedance.txt", "frequency", "v(out)")
    return pole1, pole2, float(abs(impedance[0]))


def core_figures(folder, header, netlist):
    run_spice(folder, "core", deck("* core at 0.9 V common mode", CORE_DECK.format(core=core_body(), harness=harness()),
                                   header, netlist))
    figures = {}
    supply = model_fit.read_table(folder / "core_supply.txt", ["supply_current"])["supply_current"]
    figures["supply_current"] = float(supply[0])

    table = model_fit.read_table(folder / "core_gain.txt", ["v-sweep", "v(out)", "v(vref_source)"])
    if len(table["v(out)"]) != 3:
        raise MeasurementError("the gain sweep must have three points")
    out = table["v(out)"]
    gain = (out[2] - out[0]) / (2 * (table["v-sweep"][2] - table["v-sweep"][0]))
    if gain <= 0:
        raise MeasurementError(f"the core's gain is {gain:.4g}")
    figures["gain"] = gain
    figures["offset"] = (out[1] - table["v(vref_source)"][1]) / gain

    table = model_fit.read_table(folder / "core_ramps.txt", ["time", "v(out)", "v(common)"])
    time, out, common = table["time"], table["v(out)"], table["v(common)"]
    figures["out_low"], figures["out_high"] = model_fit.swing(out[time <= 20e-6])
    levels = np.arange(0.2, common[-1] - 1e-3, 0.02)
    ramp = time >= 25e-6
    figures["cm_gain"] = model_fit.slope(levels, np.interp(levels, common[ramp], out[ramp]))

    frequency, differential = model_fit.read_complex(folder / "core_differential.txt", "frequency", "v(out)")
    figures["core_bw"] = model_fit.bandwidth(frequency, differential)
    common_frequency, common = model_fit.read_complex(folder / "core_common_ac.txt", "frequency", "v(out)")
    if len(common_frequency) != len(frequency) or not math.isclose(common_frequency[-1], frequency[-1]):
        raise MeasurementError("the two ac runs of the core differ in frequency")
    figures["cm_zero_hz"], figures["cm_gain_local"] = model_fit.common_zero(
        frequency, differential, common, gain, figures["cm_gain"], COMMON_FIT_HZ)

    table = model_fit.read_table(folder / "core_noise.txt", ["frequency", "inoise_spectrum"])
    density = 2 * table["inoise_spectrum"]
    figures["noise_white"], figures["noise_flicker"] = model_fit.noise_density(table["frequency"], density, NOISE_FIT_HZ)
    figures["core_vn_uv"] = 1e6 * integrated(table["frequency"], density, 1e3, 5e6)
    return figures


def integrated(frequency, density, low, high):
    chosen = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if np.count_nonzero(chosen) < 2:
        raise MeasurementError("too few noise points in the band")
    return math.sqrt(np.trapezoid(density[chosen] ** 2, frequency[chosen]))


def model_figures(folder, header, parameters):
    sources = SOURCES.read_text()
    body = MODEL_DECK.format(parameters=PARAMETERS, sources=sources, osdi=OSDI)
    run_spice(folder, "model", f"* model at 0.9 V common mode\n.include {header}\n{body}\n.end\n")
    frequency, response = model_fit.read_complex(folder / "model_differential.txt", "frequency", "v(out)")
    if abs(abs(response[0]) - parameters["gain"]) > 0.01 * parameters["gain"]:
        raise MeasurementError(f"the model's low-frequency gain {abs(response[0]):.4g} is not its parameter")
    table = model_fit.read_table(folder / "model_noise.txt", ["frequency", "inoise_spectrum"])
    return model_fit.bandwidth(frequency, response), 1e6 * integrated(table["frequency"], 2 * table["inoise_spectrum"],
                                                                      1e3, 5e6)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    try:
        pole1, pole2, out_resistance = block_poles(folder, header, netlist)
        core = core_figures(folder, header, netlist)
        parameters = {
            "gain": core["gain"],
            "offset": core["offset"],
            "pole1_hz": pole1,
            "pole2_hz": pole2,
            "cm_gain": core["cm_gain"],
            "cm_zero_hz": core["cm_zero_hz"],
            "noise_white": core["noise_white"],
            "noise_flicker": core["noise_flicker"],
            "out_low": core["out_low"],
            "out_high": core["out_high"],
            "out_resistance": out_resistance,
            "supply_current": core["supply_current"],
        }
        (folder / PARAMETERS).write_text(parameter_line(parameters))
        compile_model(folder)
        model_bw, model_vn = model_figures(folder, header, parameters)
        error = model_fit.error_pct(model_bw, core["core_bw"])
    except (MeasurementError, OSError, StopIteration, subprocess.TimeoutExpired) as problem:
        print(f"model_bench: {problem}", file=sys.stderr)
        return 1

    print(f"bw_error_pct = {error:.4f}")
    print(f"model_bw_mhz = {model_bw / 1e6:.4f}")
    print(f"core_bw_mhz = {core['core_bw'] / 1e6:.4f}")
    print(f"pole1_mhz = {pole1 / 1e6:.4f}")
    print(f"pole2_mhz = {pole2 / 1e6:.4f}")
    print(f"gain = {core['gain']:.5f}")
    print(f"offset_mv = {1e3 * core['offset']:.4f}")
    print(f"cm_gain = {core['cm_gain']:.5g}")
    print(f"cm_gain_local = {core['cm_gain_local']:.5g}")
    print(f"cm_zero_khz = {core['cm_zero_hz'] / 1e3:.5g}")
    print(f"noise_white_nv = {1e9 * math.sqrt(core['noise_white']):.4f}")
    print(f"noise_corner_khz = {core['noise_flicker'] / core['noise_white'] / 1e3:.4g}")
    print(f"core_vn_uv = {core['core_vn_uv']:.3f}")
    print(f"model_vn_uv = {model_vn:.3f}")
    print(f"out_low_v = {core['out_low']:.4f}")
    print(f"out_high_v = {core['out_high']:.4f}")
    print(f"out_resistance_ohm = {out_resistance:.4g}")
    print(f"supply_current_ma = {1e3 * core['supply_current']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
