# ==============================================================================
# measure.py    code decoding and charge integration for benches
# ==============================================================================

import numpy as np

BITS = 10
FULL_SCALE_CODES = 2 ** BITS
LEVEL_CODES = (24, 150, 301, 452, 571, 722, 873, 999)
RIPPLE_CODE = 512
START_CODE = 512
PERIODS_PER_CONVERSION = 16
SAMPLE_WINDOW_S = 10e-9


class MeasureError(Exception):
    """A bench's output can't be measured."""


def lsb_volts(vref):
    return 2.0 * vref / FULL_SCALE_CODES


def level_vd(code, vref):
    """Differential input at the centre of a code."""
    return (code - (FULL_SCALE_CODES / 2 - 0.5)) * lsb_volts(vref)


def ideal_code(vd, vref):
    code = int(np.floor(vd / lsb_volts(vref))) + FULL_SCALE_CODES // 2
    return min(max(code, 0), FULL_SCALE_CODES - 1)


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(header) < 2 or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a header starting with 'time'")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a data row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not have {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"vector {name} is missing from the table")
    return table[name]


# ------------------------------------------------------------------------------
# Edges and sampling
# ------------------------------------------------------------------------------

def crossings(time, value, threshold, rising):
    """Times where value crosses threshold upward (rising) or downward."""
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sampling time lies outside the simulated span")
    return np.interp(at, time, value)


def integrate(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the simulated span")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((sample(time, value, start), value[inside], sample(time, value, stop)))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def conversion_starts(table, vdd):
    """Ends of sampling (sample falling), one for each conversion."""
    return crossings(table["time"], column(table, "v(sample)"), vdd / 2, rising=False)


def decode_codes(table, vdd, period):
    """Codes registered by the controller, read a quarter period after valid rises."""
    time = table["time"]
    edges = crossings(time, column(table, "v(valid)"), vdd / 2, rising=True)
    codes = []
    for edge in edges:
        at = edge + 0.25 * period
        if at > time[-1]:
            break
        code = 0
        for bit in reversed(range(BITS)):
            level = sample(time, column(table, f"v(code{bit})"), at)[0]
            code = 2 * code + int(level > vdd / 2)
        codes.append((edge, code))
    return codes


def codes_after(codes, starts):
    """The first code that becomes valid after each conversion start."""
    found = []
    for start in starts:
        later = [code for edge, code in codes if edge > start]
        if not later:
            raise MeasureError(f"no valid code after the conversion starting at {start:.4g} s")
        found.append(later[0])
    return found


def code_errors(codes, expected):
    if len(codes) != len(expected):
        raise MeasureError(f"{len(codes)} codes for {len(expected)} levels")
    errors = np.array(codes, dtype=float) - np.array(expected, dtype=float)
    return float(np.max(np.abs(errors))), float(np.mean(errors))


def source_charge(table, current, start, stop):
    """Charge delivered by a voltage source; ngspice counts its current into the + node."""
    return -integrate(table["time"], column(table, current), start, stop)


def source_delivered(table, current, start, stop):
    """Charge a voltage source delivers, leaving out what flows back into it."""
    delivered = np.maximum(-column(table, current), 0.0)
    return integrate(table["time"], delivered, start, stop)


def worst_magnitude(values):
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=abs)


def farthest_from(values, target):
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=lambda value: abs(value - target))
