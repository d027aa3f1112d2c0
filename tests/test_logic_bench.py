import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402

SCRIPT = ROOT / "tools" / "logic_bench.py"
CASES = ROOT / "tests" / "cases" / "logic_bench"


def run(netlist, work):
    return subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--work", str(work)],
                          capture_output=True, text=True)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = int(value)
    return values


def test_count_known_answer():
    assert logic_bench.read_count("checks = 12\nfailures = 7\n", "failures") == 7


@pytest.mark.parametrize(
    "text",
    [
        "checks = 12\n",
        "failures = x\n",
        "failures = -1\n",
        "failures = 2\nfailures = 0\n",
        "failures = 2 of 9\n",
    ],
)
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_count(text, "failures")


def test_rtl_as_netlist_passes(tmp_path):
    result = run(ROOT / "rtl" / "test_control.sv", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"failures": 0, "unknown_outputs": 0}


def faulty_copy(folder):
    """The register with the planted ATB decode fault applied to a copy."""
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "test_control.sv", folder / "rtl" / "test_control.sv")
    with open(ROOT / "tests" / "faults" / "atb_code_11.patch") as patch:
        subprocess.run(["patch", "-s", "-p1"], stdin=patch, cwd=folder, check=True)
    return folder / "rtl" / "test_control.sv"


def test_faulty_netlist_is_counted(tmp_path):
    netlist = faulty_copy(tmp_path / "copy")
    result = run(netlist, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "rtl test_control_tb: failures 0" in lines
    per_run = [int(line.split()[-1]) for line in lines if line.startswith("netlist test_control_tb:")]
    assert len(per_run) == 1 and per_run[0] > 100
    assert figures(result)["failures"] == per_run[0]
    assert "both ATB enables on" in (tmp_path / "netlist_test_control_tb.log").read_text()


def test_missing_netlist_fails(tmp_path):
    result = run(CASES / "missing.v", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "failures =" not in result.stdout


def test_netlist_that_does_not_compile_fails(tmp_path):
    result = run(CASES / "garbled.sv", tmp_path)
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert "failures =" not in result.stdout
