# ==============================================================================
# bench.py    model bench: block runs, then DNL, INL and SNDR
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from model import blocks, linearity, sar

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# 2039 cycles in 4096 samples is prime to the record and 311.1 kHz at
# 625 kS/s. The peak stays 10 mV inside full scale so that neither the
# offset nor the gain of the array as simulated clips the sine.

DRAWS         = 200
ARRAY_SEED    = 7
NOISE_SEED    = 11
SINE_SAMPLES  = 4096
SINE_CYCLES   = 2039
AMPLITUDE_V   = 1.19
PERIODS       = 16


def sine_rate(fclk):
    return fclk / PERIODS


def run_model(parameters, fclk, draws=DRAWS):
    """Worst DNL and INL over the draws, and the SNDR of each draw."""
    array = sar.Array.drawn(parameters, draws, np.random.default_rng(ARRAY_SEED))

    levels = linearity.transitions(array)
    dnl, inl = linearity.dnl_inl(levels)

    # sample falls at k / rate, and the top switch opens open_delay_s later
    rate = sine_rate(fclk)
    source = linearity.sine_source(SINE_SAMPLES, SINE_CYCLES, AMPLITUDE_V, rate)
    nominal = np.arange(SINE_SAMPLES) / rate
    vinp, vinn = sar.tracked_inputs(parameters, source, nominal + parameters.open_delay_s)
    codes = sar.convert(array, vinp, vinn, np.random.default_rng(NOISE_SEED))
    sndr = linearity.sndr_db(codes, SINE_CYCLES)

    fundamental = np.abs(linearity.tone(codes, SINE_CYCLES))
    third = linearity.harmonics(codes, SINE_CYCLES, orders=(3,))[3]

    tracked = vinp - vinn
    frequency = SINE_CYCLES / SINE_SAMPLES * rate
    delay = linearity.delay_s(tracked, source(nominal), SINE_CYCLES, frequency)
    tracked_harmonics = linearity.harmonics(tracked, SINE_CYCLES)
    return {"dnl": dnl, "inl": inl, "sndr": sndr, "levels": levels, "codes": codes,
            "sampling_delay": delay, "tracked_harmonics": tracked_harmonics,
            "hd3": third / fundamental}


def figures(parameters, results, fclk):
    dnl_worst = np.max(np.abs(results["dnl"]), axis=1)
    inl_worst = np.max(np.abs(results["inl"]), axis=1)
    top_p = sum(value for pair, value in parameters.wiring.items() if "top_p" in pair and "vss" in pair)
    own_p = sum(value for pair, value in parameters.wiring.items()
                if "top_p" in pair and any(net in sar.P_PLATES for net in pair))
    return {
        "unit_ff":                parameters.unit_f * 1e15,
        "unit_mismatch_pct":      parameters.mismatch * 100,
        "top_p_vss_ff":           top_p * 1e15,
        "top_p_plates_wiring_ff": own_p * 1e15,
        "comparator_noise_mv":    parameters.comparator_noise_v * 1e3,
        "comparator_offset_mv":   parameters.comparator_offset_v * 1e3,
        "cap_min_pf":             min(parameters.network_cap_f) * 1e12,
        "cap_max_pf":             max(parameters.network_cap_f) * 1e12,
        "path_min_ohm":           min(parameters.network_ohm),
        "path_max_ohm":           max(parameters.network_ohm),
        "open_delay_ns":          parameters.open_delay_s * 1e9,
        "sampling_delay_ns":      results["sampling_delay"] * 1e9,
        "tracked_hd3_lsb":        results["tracked_harmonics"][3] / parameters.lsb_v,
        "tracked_harmonics_lsb":  sum(results["tracked_harmonics"].values()) / parameters.lsb_v,
        "hd3_median_dbc":         float(20 * np.log10(np.median(results["hd3"]))),
        "draws":                  len(dnl_worst),
        "input_frequency_khz":    SINE_CYCLES / SINE_SAMPLES * sine_rate(fclk) * 1e-3,
        "input_amplitude_v":      AMPLITUDE_V,
        "sndr_median_db":         float(np.median(results["sndr"])),
        "dnl_max_lsb":            float(np.max(dnl_worst)),
        "inl_max_lsb":            float(np.max(inl_worst)),
        "sndr_db":                float(np.min(results["sndr"])),
    }


def record(folder, results):
    """Per-draw worsts and the worst draw's curves, for the sweep's plots."""
    worst_dnl = int(np.argmax(np.max(np.abs(results["dnl"]), axis=1)))
    worst_inl = int(np.argmax(np.max(np.abs(results["inl"]), axis=1)))
    worst_sndr = int(np.argmin(results["sndr"]))
    np.savez_compressed(
        Path(folder) / "model.npz",
        dnl_worst=np.max(np.abs(results["dnl"]), axis=1),
        inl_worst=np.max(np.abs(results["inl"]), axis=1),
        sndr=results["sndr"],
        dnl=results["dnl"][worst_dnl],
        inl=results["inl"][worst_inl],
        codes=results["codes"][worst_sndr],
        cycles=SINE_CYCLES,
    )


def bench(environment):
    folder, header, netlist = blocks.run_paths(environment)
    fclk = blocks.corner_value(environment, "fclk")
    parameters = blocks.corner_parameters(folder, header, netlist, environment)
    results = run_model(parameters, fclk)
    values = figures(parameters, results, fclk)
    record(folder, results)
    return values


def main():
    return blocks.report("model", lambda: bench(os.environ))


if __name__ == "__main__":
    sys.exit(main())
