import math
import re

import numpy as np

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR = re.compile(r"^\s*(error\b|error:|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open|transient op|^undefined parameter|could not find a valid modelname|out of bounds",
                   re.IGNORECASE)


class MeasurementError(Exception):
    pass


def log_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def read_rows(path):
    """Header and rows of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    for row in rows:
        if len(row) != len(header) or not all(NUMBER.match(word) for word in row):
            raise MeasurementError(f"{path}: garbled row {' '.join(row)!r}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return header, data


def read_table(path, names):
    header, data = read_rows(path)
    table = {}
    for name in names:
        if header.count(name) != 1:
            raise MeasurementError(f"{path} has no single column {name}")
        table[name] = data[:, header.index(name)]
    return table


def read_complex(path, scale, name):
    """A complex vector of an ac run, whose real and imaginary parts wrdata writes under one name."""
    header, data = read_rows(path)
    if header.count(name) != 2 or header.count(scale) != 1:
        raise MeasurementError(f"{path} has no complex column {name} against {scale}")
    first = header.index(name)
    if header[first + 1] != name:
        raise MeasurementError(f"{path}: the parts of {name} are not side by side")
    return data[:, header.index(scale)], data[:, first] + 1j * data[:, first + 1]


def bandwidth(frequency, magnitude):
    """First falling crossing of the low-frequency value over root 2, as meas ac ... fall = 1 finds it."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if len(frequency) < 2 or len(frequency) != len(magnitude):
        raise MeasurementError("a response needs at least two points with one magnitude each")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    target = magnitude[0] / math.sqrt(2)
    if target <= 0:
        raise MeasurementError("the low-frequency response is zero")
    for k in range(1, len(frequency)):
        if magnitude[k - 1] >= target > magnitude[k]:
            share = (magnitude[k - 1] - target) / (magnitude[k - 1] - magnitude[k])
            return frequency[k - 1] + share * (frequency[k] - frequency[k - 1])
    raise MeasurementError("the response never falls 3 dB")


def swing(levels):
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3:
        raise MeasurementError("a swing sweep needs at least three points")
    return float(np.min(levels)), float(np.max(levels))


def slope(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y) or np.ptp(x) <= 0:
        raise MeasurementError("a slope needs three or more points over a range")
    return float(np.polyfit(x, y, 1)[0])


def common_zero(frequency, differential, common, gain, common_gain, highest):
    """Zero of the common-mode gain: the ratio of common to differential response is fitted as
    a + b f^2 up to highest, so the poles of both paths cancel. The zero puts the model's
    high-frequency common-mode gain on the fitted asymptote, with the sign of its phase."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(common) / np.asarray(differential)
    chosen = frequency <= highest
    if np.count_nonzero(chosen) < 5:
        raise MeasurementError("too few points below the fit's top frequency")
    squares = np.abs(ratio[chosen]) ** 2
    weights = 1 / squares
    basis = np.column_stack([np.ones(np.count_nonzero(chosen)), frequency[chosen] ** 2]) * weights[:, None]
    (local, rise), *_ = np.linalg.lstsq(basis, squares * weights, rcond=None)
    if rise <= 0:
        raise MeasurementError("the common-mode response does not rise with frequency")
    local = math.sqrt(max(local, 0.0)) * gain
    rise_per_hz = math.sqrt(rise) * gain
    if common_gain == 0:
        raise MeasurementError("a zero needs a common-mode gain")
    phase_sign = 1.0 if np.median(ratio[chosen][-3:].imag) >= 0 else -1.0
    return phase_sign * common_gain / rise_per_hz, local


def noise_density(frequency, density, highest):
    """White density and 1/f coefficient from an input-referred spectrum in V/rtHz, fitted as
    S = white + flicker/f in power up to highest, weighted so each point counts alike."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    chosen = frequency <= highest
    if np.count_nonzero(chosen) < 5:
        raise MeasurementError("too few noise points below the fit's top frequency")
    if np.any(power[chosen] <= 0):
        raise MeasurementError("the noise spectrum has a point at or below zero")
    weights = 1 / power[chosen]
    basis = np.column_stack([np.ones(np.count_nonzero(chosen)), 1 / frequency[chosen]]) * weights[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, power[chosen] * weights, rcond=None)
    if flicker < 0:
        white = float(np.exp(np.mean(np.log(power[chosen]))))
        flicker = 0.0
    if white <= 0:
        raise MeasurementError("the white noise fit is not positive")
    return float(white), float(flicker)


def two_pole_bandwidth(first, second):
    """-3 dB frequency of two real poles."""
    if first <= 0 or second <= 0:
        raise MeasurementError("poles must be positive")
    ratio = (first / second) ** 2
    x = (-(1 + ratio) + math.sqrt((1 + ratio) ** 2 + 4 * ratio)) / (2 * ratio)
    return first * math.sqrt(x)


def edge_poles(frequency, first, second):
    """Two real poles, each giving its block's magnitude at the frequency where the cascade of both blocks
    falls by 3 dB, and that frequency."""
    frequency = np.asarray(frequency, dtype=float)
    first, second = np.asarray(first), np.asarray(second)
    if len(first) != len(frequency) or len(second) != len(frequency):
        raise MeasurementError("both block responses need one value at each frequency")
    edge = bandwidth(frequency, np.abs(first) * np.abs(second))
    poles = []
    for response in (first, second):
        share = float(np.interp(edge, frequency, np.abs(response))) / abs(response[0])
        if not 0 < share < 1:
            raise MeasurementError(f"a block keeps {share:.3g} of its gain at the cascade's edge, so it has no real pole there")
        poles.append(edge / math.sqrt(1 / share ** 2 - 1))
    return poles[0], poles[1], edge


def error_pct(model, reference):
    if reference <= 0:
        raise MeasurementError("the reference bandwidth is not positive")
    return 100 * (model - reference) / reference
