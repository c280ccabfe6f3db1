# ==============================================================================
# sine.py    sine on the transistors and the model, same instants
# ==============================================================================

import argparse
import csv
import datetime
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from cercapsar import measure, post
from cercapsar.measure import MeasureError
from model import agreement, blocks, sar
from model.sar import ModelError

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# The short record takes 3.5 cycles in 8 conversions (7/16 of the sample
# rate), so its eight samples fall at eight distinct phases. Its sine rises
# through zero at the first kept conversion's nominal instant, the steepest
# point. The long record is coherent, 29 cycles in 64 conversions.

AMPLITUDE_V        = 1.19
PERIODS            = measure.PERIODS_PER_CONVERSION
SAMPLING_PERIODS   = 6
START_PHASE_RAD    = 0.0
SHORT_CONVERSIONS  = 8
SHORT_CYCLES       = 3.5
RECORD_CONVERSIONS = 64
RECORD_CYCLES      = 29
HARMONICS          = (2, 3, 4, 5)
NOISE_FLOOR        = 1e-20
HARMONIC_FLOOR     = 1e-9
DECK               = blocks.ROOT / "bench/sine.sp"
CODES_FILE         = "sine_codes.csv"
RECORD_FILE        = "sine.json"
SUMMARY_FILE       = "sine.md"
PROCESS_ORDER      = ("tt", "ss", "ff")

# Recorded aims: name, figure, limit on its magnitude, processes, source
# resistance in ohms (None for any)
AIMS = (
    ("model_sndr",    "sndr_gap_db",              1.0,  ("tt", "ss"), None),
    ("model_instant", "sampling_delay_gap_ns",    0.3,  ("tt",),      None),
    ("model_instant", "sampling_delay_gap_ns",    1.0,  ("ss",),      None),
    ("harmonics",     "transistor_harmonics_lsb", 0.25, ("ss",),      5000.0),
    ("ideal_sndr",    "delayed_sndr_gap_db",      1.0,  ("ss",),      5000.0),
)


# ------------------------------------------------------------------------------
# Source and instants
# ------------------------------------------------------------------------------

def nominal_instants(count, fclk, first=1):
    """The clock edges that end sampling, conversion first onward.

    The controller registers on the clock's falling edges, which fall at
    whole periods from the start of the run, and sample falls on the sixth
    edge of each conversion.
    """
    conversions = np.arange(first, first + count)
    return (PERIODS * conversions + SAMPLING_PERIODS) / fclk


def source_sine(amplitude, frequency, phase):
    """vinp_src - vinn_src at any array of times, in seconds."""
    omega = 2 * np.pi * frequency
    return lambda time: amplitude * np.sin(omega * np.asarray(time, dtype=float) + phase)


def start_phase(frequency, nominal):
    """Phase at t = 0 that puts START_PHASE_RAD at the first nominal instant."""
    return START_PHASE_RAD - 2 * np.pi * frequency * nominal[0]


def with_values(deck, values):
    """The deck with the .param entries named in values set to them."""
    lines = deck.splitlines()
    found = set()
    for number, line in enumerate(lines):
        match = blocks.PARAM.match(line.strip())
        if not match:
            continue
        parts = match.group(1).split()
        for index, part in enumerate(parts):
            name = part.split("=")[0].lower()
            if name in values:
                value = values[name]
                parts[index] = f"{name}={value if isinstance(value, int) else repr(float(value))}"
                found.add(name)
        lines[number] = ".param " + " ".join(parts)
    missing = sorted(set(values) - found)
    if missing:
        raise ModelError(f"the sine deck has no .param {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def transistor_samples(table, vdd, fclk, count):
    """Sample falls, codes, top-switch openings and tracked charge there."""
    period = 1.0 / fclk
    starts, codes = post.converted_codes(table, vdd, period, count)
    starts = np.asarray(starts)
    time = table["time"]
    openings = measure.crossings(time, measure.column(table, "v(xadc.smp_top)"), vdd / 2, rising=False)
    instants = []
    for start in starts:
        later = openings[openings > start]
        if len(later) == 0 or later[0] > start + period:
            raise MeasureError(f"the top switch does not open within a period of the sample fall at {start:.6g} s")
        instants.append(later[0])
    instants = np.array(instants)
    sampled = measure.sample(time, measure.column(table, "v(track)"), instants)
    return starts, np.array(codes, dtype=np.int64), instants, sampled


def check_nominal(starts, nominal, fclk):
    late = np.asarray(starts) - np.asarray(nominal)
    if late.shape != np.shape(nominal) or np.any(np.abs(late) > 1.0 / fclk):
        raise MeasureError("the sample falls are not within a period of their nominal clock edges")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def ideal_codes(vd, vref):
    """floor(Vd / LSB) + 512, clipped to the code range."""
    codes = np.floor(np.asarray(vd, dtype=float) / measure.lsb_volts(vref)) + measure.FULL_SCALE_CODES // 2
    return np.clip(codes, 0, measure.FULL_SCALE_CODES - 1).astype(np.int64)


def code_gaps(model, transistors):
    """Largest |model - transistor| code, and the mean of model - transistor."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.ndim != 1 or model.size == 0:
        raise MeasureError(f"{model.size} model codes for {transistors.size} transistor codes")
    gaps = model - transistors
    return float(np.max(np.abs(gaps))), float(np.mean(gaps))


def fitted_delay(nominal, values, frequency, phase):
    """Delay in seconds of the sine fitted to values at the nominal instants.

    The frequency is known; amplitude, phase and offset are fitted by least
    squares. The delay is how much later the record samples the source
    sin(2 pi frequency t + phase) than the nominal instants.
    """
    time = np.asarray(nominal, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 3:
        raise MeasureError(f"a sine fit needs three or more values at as many instants, "
                           f"got {values.size} at {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a sine fit was given values or instants that are not finite")
    omega = 2 * np.pi * frequency
    design = np.column_stack((np.sin(omega * time), np.cos(omega * time), np.ones_like(time)))
    (sine, cosine, _), _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < 3:
        raise MeasureError("the instants do not separate the sine's phase from its offset")
    if not np.hypot(sine, cosine) > 1e-6 * np.max(np.abs(values)):
        raise MeasureError("the values hold no sine at the given frequency")
    angle = np.arctan2(cosine, sine) - phase
    angle = (angle + np.pi) % (2 * np.pi) - np.pi
    return float(angle / omega)


def harmonic_bin(harmonic, cycles, samples):
    folded = (harmonic * cycles) % samples
    return min(folded, samples - folded)


def record_bins(samples, cycles):
    """Bins of harmonics 2 to 5 in a coherent record of samples codes."""
    if not (float(cycles).is_integer() and 0 < cycles < samples / 2 and math.gcd(int(cycles), samples) == 1):
        raise MeasureError(f"{cycles} cycles in {samples} codes is not a coherent record")
    bins = [harmonic_bin(harmonic, int(cycles), samples) for harmonic in HARMONICS]
    if len(set(bins)) < len(bins) or 0 in bins or cycles in bins:
        raise MeasureError(f"harmonics 2 to 5 of {cycles} cycles in {samples} codes share a bin")
    return bins


def spectrum_figures(codes, cycles):
    """SNDR, SFDR and harmonics of a coherent code record, in dB and LSB.

    Each bin is taken as a tone's amplitude (twice |X| / N, the Nyquist bin
    once), so a planted harmonic reads back at its own size in codes.
    """
    codes = np.asarray(codes, dtype=float)
    samples = codes.size
    if codes.ndim != 1 or samples < 8:
        raise MeasureError(f"a spectrum needs a record of eight or more codes, got {samples}")
    bins = record_bins(samples, cycles)
    cycles = int(cycles)

    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / samples
    if samples % 2 == 0:
        amplitude[-1] /= 2
    power = amplitude ** 2 / 2
    if samples % 2 == 0:
        power[-1] *= 2
    power[0] = 0.0

    signal = power[cycles]
    spurs = np.delete(power[1:], cycles - 1)
    rest = np.sum(spurs)
    if not signal > 0 or not rest > NOISE_FLOOR * signal:
        raise MeasureError("the record has no signal, or no noise or distortion to measure")

    # An odd number of cycles in an even record puts opposite halves of the
    # sine on opposite samples, so an odd-symmetric converter leaves the even
    # harmonics exactly empty. Their dBc is held at the floor, not -inf.
    harmonics = amplitude[bins]
    relative = np.maximum(harmonics / amplitude[cycles], HARMONIC_FLOOR)
    return {
        "sndr_db":       float(10 * np.log10(signal / rest)),
        "sfdr_db":       float(10 * np.log10(signal / np.max(spurs))),
        "hd2_dbc":       float(20 * np.log10(relative[0])),
        "hd3_dbc":       float(20 * np.log10(relative[1])),
        "hd2_lsb":       float(harmonics[0]),
        "hd3_lsb":       float(harmonics[1]),
        "harmonics_lsb": float(np.sum(harmonics)),
    }


def evaluate_aims(figures, process, rin):
    """(name, figure, value, limit, passed) of every aim held at this corner."""
    found = []
    for name, figure, limit, processes, ohms in AIMS:
        if process not in processes or (ohms is not None and not math.isclose(rin, ohms)):
            continue
        if figure not in figures:
            raise MeasureError(f"aim {name} needs {figure}, which was not measured")
        value = figures[figure]
        found.append((name, figure, value, limit, bool(abs(value) <= limit)))
    return found


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(parameters, sine, frequency, phase, nominal, starts, transistor):
    """Model codes on the transistors' sample falls, and both records' figures.

    transistor holds the codes, instants and sampled values of the run. The
    model samples at each sample fall plus its own opening delay.
    """
    model_instants = np.asarray(starts, dtype=float) + parameters.open_delay_s
    vinp, vinn = sar.tracked_inputs(parameters, sine, model_instants)
    vinp, vinn = np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float)
    if vinp.shape != model_instants.shape or vinn.shape != model_instants.shape:
        raise ModelError(f"tracked_inputs gave {vinp.shape} and {vinn.shape} for {model_instants.shape} instants")
    model_codes = sar.convert(sar.Array.ideal(parameters), vinp[None], vinn[None])[0]
    model_vd = vinp - vinn
    source_vd = sine(transistor["instants"])

    worst, mean = code_gaps(model_codes, transistor["codes"])
    transistor_delay = fitted_delay(nominal, transistor["sampled"], frequency, phase)
    model_delay = fitted_delay(nominal, model_vd, frequency, phase)
    ideal_delay = fitted_delay(nominal, source_vd, frequency, phase)
    figures = {
        "worst_gap_lsb":          worst,
        "mean_gap_lsb":           mean,
        "transistor_delay_ns":    transistor_delay * 1e9,
        "model_delay_ns":         model_delay * 1e9,
        "ideal_delay_ns":         ideal_delay * 1e9,
        "sampling_delay_gap_ns":  (model_delay - transistor_delay) * 1e9,
        "transistor_opening_ns":  float(np.mean(transistor["instants"] - starts)) * 1e9,
        "model_opening_ns":       parameters.open_delay_s * 1e9,
    }
    rows = {
        "nominal_ns":            np.asarray(nominal) * 1e9,
        "sample_fall_ns":        np.asarray(starts) * 1e9,
        "transistor_instant_ns": np.asarray(transistor["instants"]) * 1e9,
        "model_instant_ns":      model_instants * 1e9,
        "source_vd_mv":          source_vd * 1e3,
        "transistor_vd_mv":      np.asarray(transistor["sampled"]) * 1e3,
        "model_vd_mv":           model_vd * 1e3,
        "transistor_code":       np.asarray(transistor["codes"]),
        "model_code":            np.asarray(model_codes),
        "ideal_code":            ideal_codes(source_vd, parameters.vref),
        "delayed_code":          ideal_codes(sine(np.asarray(nominal) + transistor_delay), parameters.vref),
    }
    return figures, rows


def record_figures(rows, cycles):
    figures = {}
    for source in ("transistor", "model", "ideal", "delayed"):
        for name, value in spectrum_figures(rows[f"{source}_code"], cycles).items():
            figures[f"{source}_{name}"] = value
    figures["sndr_gap_db"] = figures["model_sndr_db"] - figures["transistor_sndr_db"]
    figures["ideal_sndr_gap_db"] = figures["transistor_sndr_db"] - figures["ideal_sndr_db"]
    figures["delayed_sndr_gap_db"] = figures["transistor_sndr_db"] - figures["delayed_sndr_db"]
    return figures


def supply_currents(table, starts):
    """Mean supply currents, in uA, over whole conversions from the first kept sample fall."""
    first, last = starts[0], starts[-1]
    span = last - first
    if not span > 0:
        raise MeasureError("supply currents need two or more kept conversions")
    vdd = measure.source_charge(table, "i(vdd_src)", first, last) / span
    vref = measure.source_charge(table, "i(vref_src)", first, last) / span
    vcm = measure.integrate(table["time"], np.abs(measure.column(table, "i(vcm_src)")), first, last) / span
    return {"vdd_current_ua": vdd * 1e6, "vref_current_ua": vref * 1e6,
            "supply_current_ua": (vdd + vref + vcm) * 1e6}


def write_rows(path, rows):
    names = list(rows)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["conversion"] + names)
        for index in range(len(rows[names[0]])):
            cells = [index + 1]
            for name in names:
                value = rows[name][index]
                cells.append(int(value) if name.endswith("_code") else f"{value:.6f}")
            writer.writerow(cells)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(environment, conversions, cycles, spectrum):
    folder, header, netlist = blocks.run_paths(environment)
    folder = Path(folder)
    vdd = blocks.corner_value(environment, "vdd")
    fclk = blocks.corner_value(environment, "fclk")
    rin = blocks.corner_value(environment, "rin")
    process = environment.get("SIGNOFF_PROCESS")
    if spectrum and not process:
        raise ModelError("SIGNOFF_PROCESS is not set, so the aims can't be chosen")

    frequency = cycles / conversions * fclk / PERIODS
    nominal = nominal_instants(conversions, fclk)
    phase = start_phase(frequency, nominal)
    sine = source_sine(AMPLITUDE_V, frequency, phase)

    # a record that can't be measured fails before the runs
    if spectrum:
        record_bins(conversions, cycles)

    # whole circuit first, the blocks beside it
    deck = blocks.compose(DECK, header, netlist)
    deck = with_values(deck, {"amplitude": AMPLITUDE_V, "fin": frequency,
                              "phase_deg": np.degrees(phase), "conversions": conversions})
    deck = agreement.local_includes(deck, folder)
    parameters = blocks.beside_blocks(deck, folder, "sine", header, netlist, environment)

    table = measure.read_table(folder / "sine.dat")
    starts, codes, instants, sampled = transistor_samples(table, vdd, fclk, conversions)
    check_nominal(starts, nominal, fclk)
    transistor = {"codes": codes, "instants": instants, "sampled": sampled}
    figures, rows = compare(parameters, sine, frequency, phase, nominal, starts, transistor)
    if spectrum:
        figures.update(record_figures(rows, cycles))
    figures.update(supply_currents(table, starts))
    aims = evaluate_aims(figures, process, rin) if spectrum else []

    write_rows(folder / CODES_FILE, rows)
    if spectrum:
        record = {
            "corner": environment.get("SIGNOFF_CORNER", ""),
            "process": process,
            "rin_ohm": rin,
            "conversions": conversions,
            "cycles": cycles,
            "frequency_hz": frequency,
            "figures": figures,
            "aims": [dict(zip(("name", "figure", "value", "limit", "passed"), aim)) for aim in aims],
        }
        (folder / RECORD_FILE).write_text(json.dumps(record, indent=1))
    return figures, rows, aims


def report(figures, rows, aims):
    for index, (model, transistor) in enumerate(zip(rows["model_code"], rows["transistor_code"])):
        print(f"transistor_code_{index + 1} = {int(transistor)}")
        print(f"model_code_{index + 1} = {int(model)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, figure, value, limit, passed in aims:
        print(f"aim {name}: {'pass' if passed else 'FAIL'}, |{figure}| {abs(value):.3g} against {limit:g}")
        print(f"aim_{name}_pass = {int(passed)}")


# ------------------------------------------------------------------------------
# Summary of the record runs
# ------------------------------------------------------------------------------

# figure, heading, format
SUMMARY_FIELDS = (
    ("transistor_sndr_db",       "SNDR, transistors (dB)",        "{:.2f}"),
    ("model_sndr_db",            "SNDR, model (dB)",              "{:.2f}"),
    ("ideal_sndr_db",            "SNDR, ideal quantiser at the openings (dB)", "{:.2f}"),
    ("delayed_sndr_db",          "SNDR, ideal quantiser at the transistors' sampling delay (dB)", "{:.2f}"),
    ("transistor_sfdr_db",       "SFDR, transistors (dB)",        "{:.2f}"),
    ("model_sfdr_db",            "SFDR, model (dB)",              "{:.2f}"),
    ("transistor_hd2_dbc",       "HD2, transistors (dBc)",        "{:.1f}"),
    ("transistor_hd3_dbc",       "HD3, transistors (dBc)",        "{:.1f}"),
    ("transistor_hd2_lsb",       "HD2, transistors (LSB)",        "{:.3f}"),
    ("transistor_hd3_lsb",       "HD3, transistors (LSB)",        "{:.3f}"),
    ("transistor_harmonics_lsb", "HD2 to HD5, transistors (LSB)", "{:.3f}"),
    ("model_harmonics_lsb",      "HD2 to HD5, model (LSB)",       "{:.3f}"),
    ("ideal_harmonics_lsb",      "HD2 to HD5, ideal at the openings (LSB)", "{:.3f}"),
    ("delayed_harmonics_lsb",    "HD2 to HD5, ideal at the sampling delay (LSB)", "{:.3f}"),
    ("transistor_delay_ns",      "Sampling delay, transistors (ns)", "{:.3f}"),
    ("sampling_delay_gap_ns",    "Sampling delay, model less transistors (ns)", "{:+.3f}"),
    ("worst_gap_lsb",            "Worst code gap, model (LSB)",   "{:.0f}"),
    ("mean_gap_lsb",             "Mean code gap, model (LSB)",    "{:+.3f}"),
)


def summary(out):
    """sine.md from every sine_record run under out; 1 if a run has no record."""
    out = Path(out)
    runs = sorted(path for path in out.glob("*/spec/sine_record/*") if path.is_dir())
    if not runs:
        print(f"sine: no sine_record runs under {out}", file=sys.stderr)
        return 1
    found, lacking = {}, []
    for run in runs:
        label = f"{run.parents[2].name}/{run.name}"
        try:
            record = json.loads((run / RECORD_FILE).read_text())
            for field, _, _ in SUMMARY_FIELDS:
                if not isinstance(record["figures"][field], (int, float)):
                    raise ValueError(f"{field} is not a number")
            found[label] = record
        except (OSError, ValueError, KeyError, TypeError) as error:
            lacking.append(label)
            print(f"sine: {label}: no usable record ({error}); see {run / 'command.log'}", file=sys.stderr)

    # typical first, then the higher source resistance, runs without a record last
    def order(label):
        record = found.get(label, {})
        process = record.get("process")
        rank = PROCESS_ORDER.index(process) if process in PROCESS_ORDER else len(PROCESS_ORDER)
        return rank, -record.get("rin_ohm", 0.0), label
    labels = sorted((f"{run.parents[2].name}/{run.name}" for run in runs), key=order)
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    lines = [
        "# Sine records",
        "",
        f"Made by `make sine` on {stamp}, runs in {out}. Each run converts a differential sine of "
        f"{AMPLITUDE_V} V peak through the column buffers on the whole circuit, then converts the same "
        "sine on the model at the same corner. The model samples at each of the run's sample falls "
        "plus its own top-switch delay, on an array without mismatch or noise. One ideal quantiser "
        "takes the source sine at the transistors' top-switch openings, and another at the "
        "nominal instants moved by the transistors' fitted sampling delay, which shares the "
        "record's pattern of phases. A 64-point record's SNDR moves by about 2 dB with a pure "
        "delay alone.",
        "",
        "The figures of each run are given in the table below.",
        "",
        "| Figure | " + " | ".join(labels) + " |",
        "|---" * (len(labels) + 1) + "|",
    ]
    conditions = (("Source resistance (ohm)", lambda record: f"{record['rin_ohm']:.0f}"),
                  ("Conversions", lambda record: f"{record['conversions']}"),
                  ("Input (kHz)", lambda record: f"{record['frequency_hz'] * 1e-3:.4g}"))
    for heading, text in conditions:
        cells = [text(found[label]) if label in found else "no result" for label in labels]
        lines.append(f"| {heading} | " + " | ".join(cells) + " |")
    for field, heading, text in SUMMARY_FIELDS:
        cells = [text.format(found[label]["figures"][field]) if label in found else "no result"
                 for label in labels]
        lines.append(f"| {heading} | " + " | ".join(cells) + " |")

    lines += ["", "The aims held at each run are given in the table below. They are recorded, not gated.", "",
              "| Run | Aim | Figure | Value | Limit | Result |", "|---|---|---|---|---|---|"]
    for label in labels:
        if label not in found:
            lines.append(f"| {label} | | | | | no result |")
            continue
        for aim in found[label]["aims"]:
            result = "pass" if aim["passed"] else "fail"
            lines.append(f"| {label} | {aim['name']} | {aim['figure']} | {aim['value']:.3g} | "
                         f"{aim['limit']:g} | {result} |")
    (out / SUMMARY_FILE).write_text("\n".join(lines) + "\n")
    print((out / SUMMARY_FILE).read_text(), end="")
    return 1 if lacking else 0


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.sine")
    uses = parser.add_subparsers(dest="use", required=True)
    uses.add_parser("short", help="eight conversions at 7/16 of the sample rate")
    record = uses.add_parser("record", help="a coherent record with its spectrum")
    record.add_argument("--conversions", type=int, default=RECORD_CONVERSIONS)
    record.add_argument("--cycles", type=int, default=RECORD_CYCLES)
    table = uses.add_parser("table", help="summary of the record runs in a folder")
    table.add_argument("out")
    arguments = parser.parse_args(argv[1:])

    if arguments.use == "table":
        return summary(arguments.out)
    if arguments.use == "short":
        conversions, cycles, spectrum = SHORT_CONVERSIONS, SHORT_CYCLES, False
    else:
        conversions, cycles, spectrum = arguments.conversions, arguments.cycles, True
    try:
        figures, rows, aims = bench(os.environ, conversions, cycles, spectrum)
    except (ModelError, MeasureError, OSError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    report(figures, rows, aims)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
