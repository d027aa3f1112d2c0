import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "yosys_to_spice.py"
CASES = ROOT / "tests" / "cases" / "yosys_to_spice"
CELLS = CASES / "cells.spice"


def run(netlist, library=CELLS):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), str(library)],
        capture_output=True,
        text=True,
    )


def test_known_answer():
    result = run(CASES / "toggle.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout == (CASES / "toggle.spice").read_text()


def test_power_pins_follow_library_order():
    lines = run(CASES / "toggle.json").stdout.splitlines()
    flop = next(line for line in lines if line.startswith("xflop "))
    assert flop.split()[1:9] == ["clk", "state_next", "rst_n", "vss", "vss", "vdd", "vdd", "q"]


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing.json", "cannot read netlist"),
        ("garbled.json", "not valid JSON"),
        ("unknown_cell.json", "sky130_fd_sc_hd__inv_7"),
        ("unmapped_cell.json", "unmapped"),
        ("unconnected_pin.json", "RESET_B"),
        ("constant_pin.json", "constant"),
        ("undriven_net.json", "no driver"),
        ("shared_ports.json", "shares its net"),
    ],
)
def test_bad_netlist_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_library_fails():
    result = run(CASES / "toggle.json", CASES / "missing.spice")
    assert result.returncode != 0
    assert "cannot read cell library" in result.stderr


def test_library_without_cells_fails():
    result = run(CASES / "toggle.json", CASES / "toggle.json")
    assert result.returncode != 0
    assert "no .subckt" in result.stderr
