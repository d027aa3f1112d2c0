#!/usr/bin/env python3
"""Run the register testbench and the reset test in Icarus, on the RTL and on a gate netlist."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "test_control.sv"
BENCHES = {
    "test_control_tb": "failures",
    "reset_tb": "unknown_outputs",
}
TIME_LIMIT_S = 120


class BenchError(Exception):
    pass


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"cell model {model} is missing")
    return models


def read_count(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{what}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{what}: no end after {TIME_LIMIT_S} s") from error
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(bench, design, sources, defines, work):
    image = work / f"{design}_{bench}.vvp"
    bench_file = ROOT / "tests" / "logic" / f"{bench}.sv"
    flags = [f"-D{define}" for define in defines]
    run(["iverilog", "-g2012", *flags, "-I", str(bench_file.parent), "-o", str(image), str(bench_file), *map(str, sources)],
        f"iverilog of {bench} on the {design}")
    output = run(["vvp", "-n", str(image)], f"vvp of {bench} on the {design}")
    (work / f"{design}_{bench}.log").write_text(output)
    return read_count(output, BENCHES[bench])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="gate netlist of test_control in Verilog")
    parser.add_argument("--work", help="folder for images and logs (default: a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        netlist = Path(arguments.netlist)
        if not netlist.is_file():
            raise BenchError(f"netlist {netlist} is missing")
        designs = {
            "rtl": ([RTL], []),
            "netlist": ([netlist, *cell_models()], ["FUNCTIONAL", "UNIT_DELAY=#1"]),
        }
        with tempfile.TemporaryDirectory() as scratch:
            work = Path(arguments.work) if arguments.work else Path(scratch)
            work.mkdir(parents=True, exist_ok=True)
            totals = {figure: 0 for figure in BENCHES.values()}
            for design, (sources, defines) in designs.items():
                for bench, figure in BENCHES.items():
                    count = simulate(bench, design, sources, defines, work)
                    print(f"{design} {bench}: {figure} {count}")
                    totals[figure] += count
    except BenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1

    for figure, total in totals.items():
        print(f"{figure} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
