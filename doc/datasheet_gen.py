#!/usr/bin/env python3
# ==============================================================================
# datasheet_gen.py    datasheet tables and curves from recorded runs
# ==============================================================================

import argparse
import csv
import datetime
import shutil
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cercapsar import measure  # noqa: E402
from model import blocks, plots  # noqa: E402

CORNERS = ("tt_1v80_27c", "ss_1v62_m20c", "ff_1v98_85c")

# The netlists that the figures come from, as signoff/cercapsar.toml's
# layout keys set them.
CONVERTER = "extracted array, preamp and latch"
COMPARATOR = "extracted preamp and latch"

# row, parameter, unit, netlist, limit, format
ROWS = (
    ("levels_error",       "Eight levels, worst code error",                "LSB", CONVERTER, "2 max",        "{:.0f}"),
    ("ripple_spread",      "Mid-scale spread, 50 mVpp 1.1 MHz ripple",      "LSB", CONVERTER, "2 max",        "{:.0f}"),
    ("vref_energy",        "Vref energy per conversion",                    "pJ",  CONVERTER, "3 max",        "{:.3f}"),
    ("supply_current",     "Supply, Vref and Vcm current",                  "uA",  CONVERTER, "250 max",      "{:.1f}"),
    ("vref_sample_charge", "Vref charge as sampling starts",                "fC",  CONVERTER, "10 max",       "{:.2f}"),
    ("dac_weight",         "Worst group step error",                        "%",   CONVERTER, "-2 to 2",      "{:+.2f}"),
    ("dac_lsb_down",       "LSB-down step",                                 "LSB", CONVERTER, "0.8 to 1.2",   "{:.3f}"),
    ("dac_settling",       "DAC settling at the latch edge",                "LSB", CONVERTER, "0.25 max",     "{:.4f}"),
    ("sample_settling",    "Sampling error, inputs 0 to 1.2 V",             "LSB", CONVERTER, "0.1 max",      "{:.4f}"),
    ("array_weights",      "Array group weight error, share of its bound",  "",    "array alone",     "1 max",        "{:.2f}"),
    ("phase_gap",          "Shortest sample-phase gap",                     "ns",  "schematic",       "1 min",        "{:.2f}"),
    ("switch_tracking",    "Tracked-charge harmonics, 312.5 kHz via rin",  "LSB", CONVERTER, "0.25 max",     "{:.3f}"),
    ("comparator_noise",   "Comparator noise, estimated from .noise",       "mV",  COMPARATOR, "0.6 max",      "{:.3f}"),
    ("preamp_gain",        "Preamp gain",                                   "dB",  COMPARATOR, "18.06 min",    "{:.1f}"),
    ("preamp_bandwidth",   "Preamp bandwidth",                              "MHz", COMPARATOR, "30 min",       "{:.1f}"),
    ("preamp_tail",        "Preamp tail margin",                            "V",   COMPARATOR, "0 min",        "{:.2f}"),
    ("preamp_current",     "Preamp current",                                "uA",  COMPARATOR, "60 max",       "{:.1f}"),
    ("preamp_input_cap",   "Preamp input capacitance, each top plate",      "fF",  COMPARATOR, "240 max",      "{:.1f}"),
    ("preamp_recovery",    "Preamp overload recovery",                      "LSB", COMPARATOR, "0.25 max",     "{:.4f}"),
    ("latch_delay",        "Latch delay for 0.5 LSB",                       "ns",  COMPARATOR, "10 max",       "{:.2f}"),
    ("comparator_memory",  "Threshold after a high against a low decision", "mV",  COMPARATOR, "-0.586 to 0.586", "{:+.3f}"),
    ("comparator_hold",    "Threshold at the last against the second decision", "mV", COMPARATOR, "-0.586 to 0.586", "{:+.3f}"),
    ("unit_mismatch",      "Unit capacitor mismatch, sigma of 30 draws",    "%",   "kit model",       "0.3 max",      "{:.3f}"),
    ("dnl",                "Worst \\|DNL\\| over 200 mismatch draws",           "LSB", "model",           "0.7 max",      "{:.3f}"),
    ("inl",                "Worst \\|INL\\| over 200 mismatch draws",           "LSB", "model",           "1 max",        "{:.3f}"),
    ("sndr",               "Worst SNDR, 311.13 kHz, 1.19 V peak",           "dB",  "model",           "56 min",       "{:.2f}"),
    ("model_agreement",    "Mean code error, model against transistors",    "LSB", "model, " + CONVERTER, "1 max", "{:.2f}"),
    ("model_worst_gap",    "Worst code difference, model and transistors",  "LSB", "model, " + CONVERTER, "1 max", "{:.0f}"),
    ("short_sine_gap",     "Worst code difference on a 273 kHz sine",       "LSB", "model, " + CONVERTER, "1 max", "{:.0f}"),
)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_values(*paths):
    """Figures of signoff's spec/values.csv files, by row and corner."""
    values = {}
    for path in paths:
        if not Path(path).is_file():
            raise SystemExit(f"datasheet_gen: no record {path}")
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0].rstrip(",")
                values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def cell(values, row, corner, text):
    found = values.get(row, {}).get(corner)
    if not found:
        return ""
    return text.format(found[0])


def rst_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for number, row in enumerate([header] + rows):
        for index, entry in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (entry or " "))
    return "\n".join(lines) + "\n"


def offset_cell(values, corner):
    """Mean and 3 sigma of the offset, from the 3sigma row's two values."""
    offset = values.get("comparator_offset_3sigma", {}).get(corner)
    if not offset or len(offset) != 2:
        return ""
    low, high = sorted(offset)
    return f"{(low + high) / 2:+.2f} +/- {(high - low) / 2:.2f}"


def read_yield(path):
    """Yield at each corner from make column-yield's yield.csv."""
    if not Path(path).is_file():
        raise SystemExit(f"datasheet_gen: no record {path}")
    with open(path, newline="") as handle:
        return {record["corner"]: f"{float(record['yield_pct']):.2f}"
                for record in csv.DictReader(handle) if record["yield_pct"]}


def characteristics(values, columns):
    rows = []
    for row, parameter, unit, netlist, limit, text in ROWS:
        name = f"{parameter} ({unit})" if unit else parameter
        rows.append([name, netlist, limit] + [cell(values, row, corner, text) for corner in CORNERS])
    rows.append(["Comparator offset after autozero, mean +/- 3 sigma of 30 draws (mV)", COMPARATOR,
                 "\\|mean\\| + 3 sigma 5.86 max (stretch 4.69)"] + [offset_cell(values, corner) for corner in CORNERS])
    draws = values.get("levels_mismatch", {}).get("tt_1v80_27c")
    rows.append(["Eight levels, worst code error in each of 3 mismatch draws (LSB)", CONVERTER,
                 "2 max", ", ".join(f"{value:.0f}" for value in draws) if draws else "", "", ""])
    rows.append(["Column yield, 10,000 model columns (%)", "model", "reported"]
                + [columns.get(corner, "") for corner in CORNERS])
    return rst_table(["Parameter", "Netlist", "Limit"] + list(CORNERS), rows, (34, 14, 11, 11, 11, 11))


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def energy_plot(values, target):
    energies = [values["vref_energy"][corner][0] for corner in CORNERS]
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.bar(CORNERS, energies, color="tab:blue")
    axis.axhline(3.0, color="tab:red", label="limit 3 pJ")
    axis.axhline(1.5, color="tab:orange", linestyle="--", label="stretch 1.5 pJ")
    for index, energy in enumerate(energies):
        axis.text(index, energy + 0.05, f"{energy:.3f}", ha="center")
    axis.set_ylabel("Vref energy per conversion (pJ)")
    axis.set_ylim(0, 3.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def waveform_plot(path, target, fclk=10e6, vdd=1.8):
    table = measure.read_table(path)
    time = table["time"]
    start, stop = 16 / fclk, 32 / fclk
    window = (time >= start) & (time <= stop)
    microseconds = (time[window] - start) * 1e6
    residue = (measure.column(table, "v(xadc.top_p)") - measure.column(table, "v(xadc.top_n)"))[window]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(microseconds, residue * 1e3, color="tab:blue")
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("top_p - top_n (mV)")
    upper.set_title("Level 571 at tt_1v80_27c, extracted array")
    for offset, name in enumerate(("clk", "sample", "comp")):
        trace = measure.column(table, f"v({name})")[window] / vdd
        lower.plot(microseconds, trace * 0.8 + 2 * (2 - offset), label=name)
    lower.set_yticks([4.4, 2.4, 0.4])
    lower.set_yticklabels(["clk", "sample", "comp"])
    lower.set_xlabel("time from the start of the conversion (us)")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def network_plot(runs, target):
    """Each side's capacitance and path resistance against input level, from the model's block runs."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for corner in CORNERS:
        levels, ohms, caps = blocks.read_network(runs / f"model/spec/model/{corner}/network.dat")
        upper.plot(levels, [cap * 1e12 for cap in caps], label=corner)
        lower.plot(levels, ohms, label=corner)
    upper.set_ylabel("capacitance (pF)")
    upper.set_title("Sampling network of one side, seen from the source")
    upper.legend(loc="center left", fontsize=8)
    lower.set_ylabel("path resistance (ohm)")
    lower.set_xlabel("input level (V)")
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def model_curves(record, doc):
    """DNL, INL and spectrum of the worst draw at typical, as make sweep-linearity plots them."""
    if not record.is_file():
        raise SystemExit(f"datasheet_gen: no model record {record}")
    with tempfile.TemporaryDirectory() as folder:
        names = plots.plot_corner(record, "tt_1v80_27c", Path(folder))
        for name, target in zip(names[:2], ("datasheet_linearity.png", "datasheet_spectrum.png")):
            shutil.copyfile(Path(folder, name), doc / target)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="datasheet tables and curves from recorded runs")
    parser.add_argument("runs", help="folder that make datasheet filled")
    parser.add_argument("--column-yield", type=Path, default=ROOT / "build/column_yield",
                        help="folder that make column-yield filled")
    args = parser.parse_args(argv[1:])
    runs = Path(args.runs)

    values = read_values(runs / "cercapsar/spec/values.csv", runs / "mismatch/spec/values.csv",
                         runs / "levels_mismatch/spec/values.csv", args.column_yield / "offset/spec/values.csv",
                         runs / "cdac_array/spec/values.csv", runs / "model/spec/values.csv",
                         runs / "short_sine/spec/values.csv")
    columns = read_yield(args.column_yield / "yield.csv")
    stamp = runs / "commit"
    if not stamp.is_file():
        raise SystemExit(f"datasheet_gen: no record {stamp} of the commit that the runs were made on")
    commit = stamp.read_text().strip()
    today = datetime.date.today().isoformat()

    doc = ROOT / "doc"
    header = (".. Generated by doc/datasheet_gen.py from the runs of make datasheet; do not edit.\n\n"
              f"The figures were made by ``make datasheet`` on commit {commit} ({today}), the offset's\n"
              "mismatch draws and the column yield by the ``make column-yield`` that it runs first.\n\n")
    (doc / "datasheet_characteristics.rst").write_text(header + characteristics(values, columns))
    energy_plot(values, doc / "datasheet_energy.png")
    waveform_plot(runs / "waveform/spec/waveform/tt_1v80_27c/waveform.dat", doc / "datasheet_waveform.png")
    model_curves(runs / "model/spec/model/tt_1v80_27c/model.npz", doc)
    network_plot(runs, doc / "datasheet_network.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
