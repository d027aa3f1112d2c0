import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "tools", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_figures_by_bench_and_corner():
    output = "\n".join([
        "dcgain ss_cold_1v9: gain=19.8..20.1",
        "offset ff_hot_1v7: vos_mv=0.2, readback_error_mv=-0.01",
        "row gain, met on the schematic: 19.8 V/V",
        "ac tt: bw_mhz=12",
    ])
    figures = crossings.parse(output, ["dcgain", "offset"], ["ss_cold_1v9", "ff_hot_1v7"])
    assert figures == {
        ("dcgain", "ss_cold_1v9"): {"gain": "19.8..20.1"},
        ("offset", "ff_hot_1v7"): {"vos_mv": "0.2", "readback_error_mv": "-0.01"},
    }


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("dcgain ss_cold_1v9: gain 19.8", ["dcgain"], ["ss_cold_1v9"])


def test_missing_run_is_marked():
    rows = crossings.table({("dcgain", "a"): {"gain": "1..2"}}, ["dcgain"], ["a", "b"])
    assert "     - 1 to 2" in rows
    assert "     - did not run" in rows
