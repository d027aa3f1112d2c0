import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import register_writes


def levels_at_rising_edges(word):
    sclk, sdi, _ = register_writes.write_edges(0.0, word)
    rising = [moment for moment, level in sclk if level == 1][:5]
    bits = []
    for moment in rising:
        before = [level for change, level in sorted(sdi) if change < moment]
        bits.append(before[-1])
    return bits


def test_most_significant_bit_goes_first():
    assert levels_at_rising_edges(0b10000) == [1, 0, 0, 0, 0]
    assert levels_at_rising_edges(0b00001) == [0, 0, 0, 0, 1]
    assert levels_at_rising_edges(0b01011) == [0, 1, 0, 1, 1]


def test_strobe_rises_with_load_high_and_clock_then_stops():
    sclk, _, load = register_writes.write_edges(0.0, 0b00100)
    strobe_rise = sorted(sclk)[-2]
    load_rise, load_fall = sorted(load)
    assert strobe_rise[1] == 1
    assert load_rise[0] < strobe_rise[0] < load_fall[0]
    assert sorted(sclk)[-1][0] < load_fall[0]


def test_overlapping_edges_fail():
    try:
        register_writes.pwl([(1e-9, 1), (1.5e-9, 0)], 0)
    except ValueError:
        return
    raise AssertionError("overlapping edges were accepted")


def test_committed_sources_match_the_generator():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "register_writes.py")],
                            capture_output=True, text=True, check=True)
    with open(os.path.join(ROOT, "benches", "matrix_writes.spice")) as handle:
        assert handle.read() == result.stdout
