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


def run_routed(*options, netlist=CASES / "routed.json"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--origin", "routed netlist", *options, str(netlist), str(CELLS)],
        capture_output=True,
        text=True,
    )


def test_routed_known_answer():
    result = run_routed("--like", str(CASES / "toggle.json"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == (CASES / "routed.spice").read_text()


def test_routed_details():
    lines = run_routed().stdout.splitlines()
    assert lines[0].endswith("from the routed netlist routed.json")
    assert lines[1] == ".subckt toggle vdd vss one q rst_n clk"
    load = next(line for line in lines if line.startswith("xclkload0 "))
    assert load.split()[-2] == "open_clkload0_y"
    tap = next(line for line in lines if line.startswith("xtap_1 "))
    assert tap.split()[1:3] == ["vss", "vdd"]
    assert not any(field[0].isdigit() for line in lines[2:-1] for field in line.split()[1:-1])


def test_like_gives_port_order():
    lines = run_routed("--like", str(CASES / "toggle.json")).stdout.splitlines()
    assert lines[1] == ".subckt toggle vdd vss clk rst_n q one"


@pytest.mark.parametrize(
    "options, netlist, message",
    [
        ([], CASES / "open_input.json", "pin A of cell clkload0"),
        (["--like", str(CASES / "extra_port.json")], CASES / "routed.json", "ports differ"),
        (["--like", str(CASES / "missing.json")], CASES / "routed.json", "cannot read netlist"),
    ],
)
def test_bad_routed_netlist_fails(options, netlist, message):
    result = run_routed(*options, netlist=netlist)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
