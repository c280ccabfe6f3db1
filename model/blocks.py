# ==============================================================================
# blocks.py    block simulations that give the model its parameters
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cercapsar import array_energy
from cercapsar.measure import MeasureError
from model import sar
from model.sar import ModelError

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PARAM = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
DRAWN_UNITS = 256
SAMPLE_PERIODS = 6
MISMATCH_SEED = 1


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def header_names(header):
    names = set()
    for line in Path(header).read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            names.update(part.split("=")[0].strip().lower() for part in match.group(1).split())
    return names


def compose(bench, header, netlist, record=()):
    """A bench deck on the corner's header and netlist.

    The deck's own values of the corner's parameters are dropped, since a
    later .param wins in ngspice and would undo the corner.
    """
    lines = Path(bench).read_text().splitlines()
    corner = header_names(header)
    body = []
    for line in lines[1:]:
        match = PARAM.match(line.strip())
        if match:
            kept = [part for part in match.group(1).split() if part.split("=")[0].lower() not in corner]
            if kept:
                body.append(".param " + " ".join(kept))
            continue
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    if record:
        ends = [number for number, line in enumerate(body) if line.strip().lower() == ".endc"]
        if not ends:
            raise ModelError(f"{bench} has no .control block to record from")
        body[ends[-1]:ends[-1]] = list(record)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ".end", ""])


def inline_includes(text):
    """The deck with each $ROOT include typed out in its place.

    ngspice lowercases an included file's text before it expands $ROOT,
    and it runs here without signoff to expand it.
    """
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
            source = ROOT / fields[1][len("$ROOT/"):]
            try:
                lines.append(source.read_text().rstrip("\n"))
            except OSError as error:
                raise ModelError(f"include {fields[1]}: {error}") from None
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def unit_draws_deck(header, units=DRAWN_UNITS):
    """Units on their own probes, every one drawing its own mismatch."""
    lines = ["unit_draws: array units with their kit mismatch",
             f".include {header}",
             "vtop top 0 dc {vcm} ac 1"]
    for unit in range(units):
        lines.append(f"vb{unit} b{unit} 0 dc 0")
        lines.append(f"xu{unit} top b{unit} sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for unit in range(units):
        lines.append(f"let u{unit} = real(abs(imag(i(vb{unit}))) / (2 * pi * 1e6) * 1e15)")
        lines.append(f'echo "unit{unit}_ff = $&u{unit}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def with_mismatch(header, seed=MISMATCH_SEED):
    text = Path(header).read_text()
    if "MC_MM_SWITCH=0" not in text:
        raise ModelError(f"{header} holds no MC_MM_SWITCH=0 to turn on")
    text = text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    return re.sub(r"seed=\d+", f"seed={seed}", text)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures(text, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, source):
    if name not in found:
        raise ModelError(f"{source}: {name} was not printed")
    value = found[name]
    if not np.isfinite(value):
        raise ModelError(f"{source}: {name} is not finite")
    return value


def start(deck_text, folder, name):
    """Starts ngspice on a deck in folder; wait with finish()."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = open(folder / f"{name}.log", "w")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    return process, log, folder / f"{name}.log"


def finish(started, name):
    process, log, path = started
    code = process.wait()
    log.close()
    text = path.read_text(errors="replace")
    if code != 0:
        raise ModelError(f"{name}: ngspice exited with {code} (see {path})")
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise ModelError(f"{name}: {line.strip()} (see {path})")
    return figures(text, name)


def simulate(deck_text, folder, name):
    return finish(start(deck_text, folder, name), name)


# ------------------------------------------------------------------------------
# Array netlist
# ------------------------------------------------------------------------------

def read_array(path):
    """Unit counts by plate and wiring capacitors of the cdac_array netlist."""
    try:
        pairs, wiring = array_energy.read_array(path, 1.0)
    except MeasureError as error:
        raise ModelError(str(error)) from None

    units = {}
    for (top, plate), count in pairs.items():
        if top == plate:
            continue
        if plate not in sar.PLATES or top != sar.own_top(plate):
            raise ModelError(f"unit between {top} and {plate}, not a plate and its own top")
        units[plate] = units.get(plate, 0) + int(round(count))
    for pair in wiring:
        unknown = [net for net in pair if net not in sar.INDEX]
        if unknown:
            raise ModelError(f"wiring capacitor to unknown nets {unknown}: {pair}")
    missing = [plate for plate in sar.PLATES if not units.get(plate)]
    if missing:
        raise ModelError(f"{path}: no cdac_array unit on plates {missing}")
    return units, wiring


def read_network(path):
    """Level, capacitance and path resistance columns of the network's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"sampling network curves {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 3:
        raise ModelError(f"sampling network curves {path} hold {data.shape[0]} rows of {data.shape[1]} columns, "
                         "not two or more rows of level, cap and path")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"sampling network curves {path} hold a value that is not finite")
    levels, caps, ohms = data[:, 0], data[:, 1], data[:, 2]
    try:
        sar.check_network(levels, ohms, caps)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    return tuple(levels), tuple(ohms), tuple(caps)


# ------------------------------------------------------------------------------
# Parameters at one corner
# ------------------------------------------------------------------------------

def run_paths(environment):
    """The run folder, model header and netlist that signoff hands a bench."""
    paths = []
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = environment.get(key)
        if not value:
            raise ModelError(f"{key} is not set")
        paths.append(value)
    return paths


def corner_value(environment, name):
    key = f"SIGNOFF_{name.upper()}"
    text = environment.get(key)
    if text is None or text == "":
        raise ModelError(f"{key} is not set")
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{key} is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise ModelError(f"{key} is not finite: {text!r}")
    return value


def start_blocks(folder, header, netlist):
    """Starts the block runs one after another; each is waited on in turn."""
    mismatch_header = Path(folder) / "header_mismatch.spice"
    mismatch_header.write_text(with_mismatch(header))
    return [
        ("unit_nominal", unit_draws_deck(header)),
        ("unit_draws", unit_draws_deck(mismatch_header)),
        ("comparator_noise", compose(ROOT / "bench/comparator_noise.sp", header, netlist)),
        ("comparator_offset", compose(ROOT / "bench/comparator_offset.sp", header, netlist)),
        ("sample_network", inline_includes(compose(ROOT / "bench/sample_network.sp", header, netlist,
                                                   record=["wrdata network.dat cap path"]))),
        ("phases", inline_includes(compose(ROOT / "bench/phases.sp", header, netlist))),
    ]


def parameters_from_runs(folder, results, netlist, environment):
    """The model's parameters from what the block runs printed."""
    folder = Path(folder)
    nominal = [need(results["unit_nominal"], f"unit{unit}_ff", "unit_nominal") for unit in range(DRAWN_UNITS)]
    drawn = np.array([need(results["unit_draws"], f"unit{unit}_ff", "unit_draws")
                      for unit in range(DRAWN_UNITS)])
    unit_f = float(np.mean(nominal)) * 1e-15
    mismatch = float(np.std(drawn, ddof=1) / np.mean(drawn))
    if not mismatch > 0:
        raise ModelError("unit_draws: the units drew no mismatch")

    units, wiring = read_array(netlist)
    levels, ohms, caps = read_network(folder / "network.dat")
    return sar.Parameters(
        unit_f=unit_f,
        mismatch=mismatch,
        comparator_noise_v=need(results["comparator_noise"], "noise_mv", "comparator_noise") * 1e-3,
        comparator_offset_v=need(results["comparator_offset"], "offset_mv", "comparator_offset") * 1e-3,
        temperature_c=corner_value(environment, "temp"),
        vref=corner_value(environment, "vref"),
        vcm=corner_value(environment, "vcm"),
        units=units,
        wiring=wiring,
        network_level_v=levels,
        network_ohm=ohms,
        network_cap_f=caps,
        source_ohm=corner_value(environment, "rin"),
        open_delay_s=need(results["phases"], "top_open_delay_ns", "phases") * 1e-9,
        track_s=SAMPLE_PERIODS / corner_value(environment, "fclk"),
    )


def beside_blocks(deck_text, folder, name, header, netlist, environment):
    """Runs a whole-circuit deck with the block runs beside it; the corner's parameters."""
    transistor_run = start(deck_text, folder, name)
    try:
        results = {}
        for block, block_deck in start_blocks(folder, header, netlist):
            results[block] = simulate(block_deck, folder, block)
    finally:
        finish(transistor_run, name)
    return parameters_from_runs(folder, results, netlist, environment)


def corner_parameters(folder, header, netlist, environment):
    results = {}
    for name, deck in start_blocks(folder, header, netlist):
        results[name] = simulate(deck, folder, name)
    return parameters_from_runs(folder, results, netlist, environment)


def report(source, compute):
    """Prints the figures that compute returns as name = value; 1 on a failure."""
    try:
        values = compute()
    except (ModelError, OSError) as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
