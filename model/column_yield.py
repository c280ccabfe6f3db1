# ==============================================================================
# column_yield.py    columns whose eight levels convert within 2 LSB
# ==============================================================================

import csv
import datetime
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from cercapsar import measure
from model import blocks, sar
from model.sar import ModelError

COLUMNS         = 10_000
TOLERANCE_LSB   = 2
ARRAY_SEED      = 7
OFFSET_SEED     = 5
NOISE_SEED      = 11
OFFSET_ROW      = "comparator_offset"
OFFSET_SAMPLES  = 30
OFFSET_VARIABLE = "COLUMN_YIELD_OFFSET"
RECORD          = "column_yield.json"
STATISTIC       = re.compile(r"^3sigma of (\d+) samples$")


# ------------------------------------------------------------------------------
# Offset figures
# ------------------------------------------------------------------------------

def read_offset(path, corner, samples=OFFSET_SAMPLES):
    """Offset mean and sigma at a corner, in volts, from a spec/values.csv.

    The 3sigma row holds mean - 3 sigma and mean + 3 sigma, taken here in
    either order.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no offset record {path}")
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise ModelError(f"{path}: no column {sorted(missing)}")
        for record in reader:
            if record["row"] != OFFSET_ROW:
                continue
            where = [part.strip() for part in (record["where"] or "").split(",")]
            if where[0] != corner:
                continue
            statistic = STATISTIC.match(", ".join(where[1:]))
            if not statistic:
                raise ModelError(f"{path}: {OFFSET_ROW} at {corner} is not a 3sigma figure: {record['where']!r}")
            if int(statistic.group(1)) != samples:
                raise ModelError(f"{path}: {OFFSET_ROW} at {corner} is over {statistic.group(1)} samples, "
                                 f"not {samples}")
            if record["unit"] != "mV":
                raise ModelError(f"{path}: {OFFSET_ROW} at {corner} is in {record['unit']!r}, not mV")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ModelError(f"{path}: {OFFSET_ROW} at {corner} is not a number: {record['value']!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}: {OFFSET_ROW} at {corner} is not finite: {record['value']!r}")
            found.append(value)
    if len(found) != 2:
        raise ModelError(f"{path}: {OFFSET_ROW} at {corner} has {len(found)} values, not 2")

    low, high = sorted(found)
    return (low + high) / 2 * 1e-3, (high - low) / 6 * 1e-3


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def level_errors(parameters, offsets_v, array_rng, noise_rng, levels=measure.LEVEL_CODES):
    """Code error at each level centre, one column a draw with its own offset."""
    array = sar.Array.drawn(parameters, len(offsets_v), array_rng)
    vd = np.array([measure.level_vd(level, parameters.vref) for level in levels])
    vinp, vinn = sar.sampled_inputs(parameters, vd)
    codes = sar.convert(array, vinp[None], vinn[None], noise_rng, offset_v=offsets_v)
    return codes - np.asarray(levels)


def run_columns(parameters, mean_v, sigma_v, columns=COLUMNS):
    if not (math.isfinite(mean_v) and math.isfinite(sigma_v)) or sigma_v < 0:
        raise ModelError(f"offset mean {mean_v!r} and sigma {sigma_v!r} are not usable")
    offsets = mean_v + sigma_v * np.random.default_rng(OFFSET_SEED).standard_normal(columns)
    errors = level_errors(parameters, offsets, np.random.default_rng(ARRAY_SEED),
                          np.random.default_rng(NOISE_SEED))
    passed = np.all(np.abs(errors) <= TOLERANCE_LSB, axis=1)
    return {"offsets": offsets, "errors": errors, "passed": passed}


def offset_only(mean_v, sigma_v, lsb_v):
    """Normal share of offsets within 2.5 LSB, the window of a code centre."""
    window = (TOLERANCE_LSB + 0.5) * lsb_v
    if sigma_v == 0:
        return float(-window <= mean_v < window)
    upper = (window - mean_v) / (sigma_v * math.sqrt(2))
    lower = (-window - mean_v) / (sigma_v * math.sqrt(2))
    return 0.5 * (math.erf(upper) - math.erf(lower))


def figures(parameters, mean_v, sigma_v, result, levels=measure.LEVEL_CODES):
    errors = result["errors"]
    values = {
        "columns":             len(result["passed"]),
        "offset_samples":      OFFSET_SAMPLES,
        "offset_mean_mv":      mean_v * 1e3,
        "offset_sigma_mv":     sigma_v * 1e3,
        "unit_mismatch_pct":   parameters.mismatch * 100,
        "comparator_noise_mv": parameters.comparator_noise_v * 1e3,
        "offset_only_pct":     offset_only(mean_v, sigma_v, parameters.lsb_v) * 100,
        "failing_columns":     int(np.sum(~result["passed"])),
        "worst_error_lsb":     int(np.max(np.abs(errors))),
        "yield_pct":           float(np.mean(result["passed"])) * 100,
    }
    for index, level in enumerate(levels):
        values[f"failures_{level:04d}"] = int(np.sum(np.abs(errors[:, index]) > TOLERANCE_LSB))
    return values


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(environment):
    folder, header, netlist = blocks.run_paths(environment)
    corner = environment.get("SIGNOFF_CORNER")
    if not corner:
        raise ModelError("SIGNOFF_CORNER is not set")
    path = environment.get(OFFSET_VARIABLE)
    if not path:
        raise ModelError(f"{OFFSET_VARIABLE} is not set to the offset run's spec/values.csv")

    # offset first, so that a missing figure fails before the block runs
    mean_v, sigma_v = read_offset(path, corner)
    parameters = blocks.corner_parameters(folder, header, netlist, environment)
    result = run_columns(parameters, mean_v, sigma_v)
    values = figures(parameters, mean_v, sigma_v, result)

    np.savez_compressed(Path(folder) / "column_yield.npz", offsets=result["offsets"], errors=result["errors"])
    (Path(folder) / RECORD).write_text(json.dumps(dict(values, corner=corner, offset_record=str(path)), indent=1))
    return values


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# field, heading, format
TABLE_FIELDS = (
    ("yield_pct",           "Yield (%)",                "{:.2f}"),
    ("failing_columns",     "Failing columns",          "{:d}"),
    ("offset_mean_mv",      "Offset mean (mV)",         "{:+.3f}"),
    ("offset_sigma_mv",     "Offset sigma (mV)",        "{:.3f}"),
    ("offset_only_pct",     "Offset alone (%)",         "{:.2f}"),
    ("unit_mismatch_pct",   "Unit mismatch (%)",        "{:.3f}"),
    ("comparator_noise_mv", "Comparator noise (mV)",    "{:.3f}"),
    ("worst_error_lsb",     "Worst error (LSB)",        "{:d}"),
)


def table(out, corners):
    """yield.md and yield.csv from the model runs in out; 1 if a corner lacks one."""
    out = Path(out)
    if not out.is_dir():
        print(f"column_yield: no folder {out}", file=sys.stderr)
        return 1
    runs = out / "model" / "spec" / "column_yield"
    found, lacking = {}, []
    for corner in corners:
        log = runs / corner / "command.log"
        if log.is_file():
            shutil.copyfile(log, out / f"{corner}.log")
        try:
            found[corner] = json.loads((runs / corner / RECORD).read_text())
            for field, _, _ in TABLE_FIELDS:
                if field not in found[corner]:
                    raise ValueError(f"no {field}")
        except (OSError, ValueError) as error:
            found.pop(corner, None)
            lacking.append(corner)
            print(f"column_yield: {corner}: no usable result ({error}); see {log}", file=sys.stderr)

    with open(out / "yield.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "columns", "offset_samples"] + [field for field, _, _ in TABLE_FIELDS])
        for corner in corners:
            if corner in found:
                record = found[corner]
                writer.writerow([corner, record["columns"], record["offset_samples"]]
                                + [record[field] for field, _, _ in TABLE_FIELDS])
            else:
                writer.writerow([corner] + [""] * (len(TABLE_FIELDS) + 2))

    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    lines = [
        "# Column yield",
        "",
        f"Made by `make column-yield` on {stamp}, model runs in {runs}.",
        f"Each of {COLUMNS:,} model columns draws its comparator offset from the normal distribution "
        f"measured over {OFFSET_SAMPLES} mismatch draws at its corner ({out / 'offset/spec/values.csv'}), "
        "every unit of both arrays, and the corner's comparator and kT/C noise. A column passes when its "
        f"eight levels ({', '.join(str(level) for level in measure.LEVEL_CODES)}) all convert within "
        f"{TOLERANCE_LSB} LSB of their ideal codes. Offset alone is the share of that normal distribution "
        f"within {TOLERANCE_LSB + 0.5} LSB of zero, the window of a code centre without mismatch or noise.",
        "",
        "The yield at each corner is given in the table below.",
        "",
        "| Corner | " + " | ".join(heading for _, heading, _ in TABLE_FIELDS) + " |",
        "|---" * (len(TABLE_FIELDS) + 1) + "|",
    ]
    for corner in corners:
        if corner in found:
            cells = [text.format(found[corner][field]) for field, _, text in TABLE_FIELDS]
        else:
            cells = [f"no result, see {corner}.log"] + [""] * (len(TABLE_FIELDS) - 1)
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    (out / "yield.md").write_text("\n".join(lines) + "\n")
    print((out / "yield.md").read_text(), end="")
    return 1 if lacking else 0


def main(argv):
    if len(argv) == 2 and argv[1] == "bench":
        return blocks.report("column_yield", lambda: bench(os.environ))
    if len(argv) >= 4 and argv[1] == "table":
        return table(argv[2], argv[3:])
    print("usage: python3 -m model.column_yield bench | table OUT CORNER...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
