# ==============================================================================
# post.py    figures of the convert, ripple and dac_steps benches
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from cercapsar import measure
from cercapsar.measure import MeasureError

GROUP_STEPS = 8


def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def converted_codes(table, vdd, period, count):
    """Codes of the conversions after the first, and their starts."""
    starts = measure.conversion_starts(table, vdd)
    if len(starts) < count + 1:
        raise MeasureError(f"{len(starts)} conversions started, {count + 1} expected")
    starts = starts[1:count + 1]
    codes = measure.codes_after(measure.decode_codes(table, vdd, period), starts)
    return starts, codes


# ------------------------------------------------------------------------------
# convert
# ------------------------------------------------------------------------------

def convert_figures(table, vdd, vref, fclk):
    period = 1.0 / fclk
    conversion = measure.PERIODS_PER_CONVERSION * period
    levels = measure.LEVEL_CODES
    starts, codes = converted_codes(table, vdd, period, len(levels))
    max_error, mean_error = measure.code_errors(codes, levels)

    energies = [vref * measure.source_charge(table, "i(vref_src)", start, start + conversion)
                for start in starts]

    sampling = measure.crossings(table["time"], measure.column(table, "v(sample)"), vdd / 2, rising=True)
    sample_charges, sample_delivered = [], []
    for start in starts:
        later = sampling[sampling > start]
        if len(later) == 0:
            raise MeasureError(f"sampling never restarts after {start:.4g} s")
        window = (later[0], later[0] + measure.SAMPLE_WINDOW_S)
        sample_charges.append(measure.source_charge(table, "i(vref_src)", *window))
        sample_delivered.append(measure.source_delivered(table, "i(vref_src)", *window))

    first, last = starts[0], starts[-1] + conversion
    span = last - first
    time = table["time"]
    vdd_current = measure.source_charge(table, "i(vdd_src)", first, last) / span
    vref_current = measure.source_charge(table, "i(vref_src)", first, last) / span
    vcm_current = measure.integrate(time, np.abs(measure.column(table, "i(vcm_src)")), first, last) / span

    # each column buffer's charge, net over a conversion
    inputs = {}
    for side in ("p", "n"):
        charges = [measure.source_charge(table, f"i(vcol_{side})", start, start + conversion)
                   for start in starts]
        inputs[side] = float(np.mean(np.abs(charges)))

    figures = {
        "max_error_lsb": max_error,
        "mean_error_lsb": mean_error,
        "vref_energy_pj": float(np.mean(energies)) * 1e12,
        "supply_current_ua": (vdd_current + vref_current + vcm_current) * 1e6,
        "vdd_current_ua": vdd_current * 1e6,
        "vref_current_ua": vref_current * 1e6,
        "vcm_current_ua": vcm_current * 1e6,
        "vdd_charge_pc": vdd_current * conversion * 1e12,
        "input_p_charge_fc": inputs["p"] * 1e15,
        "input_n_charge_fc": inputs["n"] * 1e15,
        "vref_sample_fc": measure.worst_magnitude(sample_charges) * 1e15,
        "vref_sample_delivered_fc": max(sample_delivered) * 1e15,
    }
    for level, code in zip(levels, codes):
        figures[f"code_{level:04d}"] = code
    return figures


# ------------------------------------------------------------------------------
# ripple
# ------------------------------------------------------------------------------

def ripple_figures(table, vdd, vref, fclk, count=8):
    _, codes = converted_codes(table, vdd, 1.0 / fclk, count)
    figures = {"spread_lsb": max(codes) - min(codes),
               "mean_code": float(np.mean(codes))}
    for index, code in enumerate(codes):
        figures[f"code_{index + 1}"] = code
    return figures


# ------------------------------------------------------------------------------
# dac_steps
# ------------------------------------------------------------------------------
# The deck switches group 7 down on the P side one period after sampling ends,
# then groups 6 to 0 with alternating direction, then the P-side and the
# N-side LSB-down units, one edge a period. Each step is read 5 ns before the
# next edge, in the direction that the step must take. The settling error is
# the difference from that value 1 ns before the latch would fire, half a
# period after the edge.

STEP_DIRECTIONS = (-1, +1, -1, +1, -1, +1, -1, +1)
LSB_DOWN_DIRECTIONS = (-1, +1)
READ_BEFORE_EDGE_S = 5e-9
READ_BEFORE_LATCH_S = 1e-9


def dac_step_figures(table, vdd, fclk):
    period = 1.0 / fclk
    starts = measure.conversion_starts(table, vdd)
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} ends of sampling, one expected")
    edges = starts[0] + period * np.arange(1, GROUP_STEPS + 4)
    difference = measure.column(table, "v(xadc.top_p)") - measure.column(table, "v(xadc.top_n)")
    reads = measure.sample(table["time"], difference, edges - READ_BEFORE_EDGE_S)
    at_latch = measure.sample(table["time"], difference, edges[:-1] + period / 2 - READ_BEFORE_LATCH_S)
    steps = np.diff(reads)
    directions = np.array(STEP_DIRECTIONS + LSB_DOWN_DIRECTIONS, dtype=float)
    directed = steps * directions
    shares = np.array([2.0 ** (group + 1) for group in reversed(range(GROUP_STEPS))] + [1.0, 1.0])
    lsb = np.sum(directed) / np.sum(shares)
    if not lsb > 0:
        raise MeasureError("the steps add up to no positive LSB")
    weight_errors = (directed[:GROUP_STEPS] / (shares[:GROUP_STEPS] * lsb) - 1.0) * 100.0
    lsb_steps = directed[GROUP_STEPS:] / lsb
    figures = {
        "weight_error_pct": measure.worst_magnitude(weight_errors),
        "lsb_step_lsb": measure.farthest_from(lsb_steps, 1.0),
        "lsb_step_p_lsb": float(lsb_steps[0]),
        "lsb_step_n_lsb": float(lsb_steps[1]),
        "settling_error_lsb": float(np.max(np.abs(at_latch - reads[1:]))) / lsb,
        "measured_lsb_mv": lsb * 1e3,
    }
    for group, error in zip(reversed(range(GROUP_STEPS)), weight_errors):
        figures[f"group{group}_error_pct"] = float(error)
    return figures


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2 or argv[1] not in ("convert", "ripple", "dac_steps"):
        print("usage: python3 -m cercapsar.post convert|ripple|dac_steps", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        table = measure.read_table(run_folder() / f"{bench}.dat")
        vdd = corner_value("vdd")
        fclk = corner_value("fclk")
        if bench == "dac_steps":
            figures = dac_step_figures(table, vdd, fclk)
        else:
            vref = corner_value("vref")
            make = convert_figures if bench == "convert" else ripple_figures
            figures = make(table, vdd, vref, fclk)
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
