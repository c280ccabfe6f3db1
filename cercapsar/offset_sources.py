# ==============================================================================
# offset_sources.py    comparator offset by device, from the kit's coefficients
# ==============================================================================

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import blocks
from model.sar import ModelError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench/comparator_offset.sp"
GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
COEFFICIENT = re.compile(r"^\+\s*(sw_mm_\w+)\s*=\s*\{?\s*([-+0-9.eE]+)")
SHIFT_NODE = "offset_source_gate"

# ------------------------------------------------------------------------------
# Parts of the comparator
# ------------------------------------------------------------------------------
# Devices not named here are counted under the rest of their cell.

PARTS = {
    ("preamp", "xmpp"): "preamp input pair",
    ("preamp", "xmpn"): "preamp input pair",
    ("preamp", "xrlp"): "preamp loads",
    ("preamp", "xrln"): "preamp loads",
    ("preamp", "xmbp"): "preamp sinks",
    ("preamp", "xmbn"): "preamp sinks",
    ("preamp", "xmpt"): "preamp tail and bias",
    ("preamp", "xmpd"): "preamp tail and bias",
    ("preamp", "xmpb"): "preamp tail and bias",
    ("preamp", "xmnd"): "preamp tail and bias",
    ("preamp", "xrb1"): "preamp tail and bias",
    ("preamp", "xrb2"): "preamp tail and bias",
    ("preamp", "xrb3"): "preamp tail and bias",
    ("preamp", "xrb4"): "preamp tail and bias",
    ("strongarm_latch", "xm1"): "latch input pair",
    ("strongarm_latch", "xm2"): "latch input pair",
    ("strongarm_latch", "xm3"): "latch cross-coupled PMOS",
    ("strongarm_latch", "xm4"): "latch cross-coupled PMOS",
    ("strongarm_latch", "xm5"): "latch cross-coupled NMOS",
    ("strongarm_latch", "xm6"): "latch cross-coupled NMOS",
    ("preamp", "xccp"): "coupling capacitors",
    ("preamp", "xccn"): "coupling capacitors",
    ("preamp", "xazp"): "autozero switches",
    ("preamp", "xazn"): "autozero switches",
    ("top_switch", "xp"): "top switch",
    ("top_switch", "xn"): "top switch",
    ("top_switch", "xs"): "top switch",
}
CELLS = ("preamp", "strongarm_latch", "top_switch")

# The finger capacitors carry their matching inside the kit's model, as
# 0.0283 / sqrt(2 x 11.5 x 11.7) of 74.6 fF, and take no w or l.
FINGER_CAPACITORS = {
    "sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield": (74.6e-15, 0.0283 / np.sqrt(2 * 11.5 * 11.7)),
}


@dataclass(frozen=True)
class Device:
    cell:     str
    instance: str
    model:    str
    nodes:    tuple
    params:   dict

    @property
    def kind(self):
        if "fet" in self.model:
            return "vth"
        if "res_" in self.model or "cap_" in self.model:
            return "relative"
        return None

    @property
    def part(self):
        return PARTS.get((self.cell, self.instance), f"{self.cell}, rest")


# ------------------------------------------------------------------------------
# Kit coefficients
# ------------------------------------------------------------------------------

def read_coefficients(path):
    """The kit's matching constants, sw_mm_* by name (V um, or relative um)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the kit's matching constants: {error}") from None
    found = {}
    for line in text.splitlines():
        match = COEFFICIENT.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise ModelError(f"{path} holds no sw_mm_ matching constant")
    return found


def coefficient(device, coefficients):
    model = device.model.lower()
    if device.kind == "vth":
        key = f"sw_mm_vth0_{model}"
    elif "cap_mim" in model:
        key = "sw_mm_cmim"
    else:
        key = f"sw_mm_{model}"
    if key not in coefficients:
        raise ModelError(f"{device.cell}.{device.instance}: the kit gives no {key}")
    return coefficients[key]


def sigma(device, coefficients):
    """One device's sigma: of Vth in volts, or of its value as a fraction."""
    if device.model in FINGER_CAPACITORS:
        return FINGER_CAPACITORS[device.model][1]
    try:
        width = float(device.params["w"])
        length = float(device.params["l"])
    except (KeyError, ValueError):
        raise ModelError(f"{device.cell}.{device.instance} has no numeric w and l") from None
    if width <= 0 or length <= 0:
        raise ModelError(f"{device.cell}.{device.instance} has w or l not above zero")
    return coefficient(device, coefficients) / np.sqrt(width * length)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with their + continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(text, cell):
    inside = False
    body = []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside and words[0].lower() == ".subckt":
            break
        if inside:
            body.append(line)
    raise ModelError(f"the netlist holds no complete subcircuit {cell}")


def read_devices(text, cell):
    """The kit devices of one subcircuit, in order."""
    devices = []
    for line in subckt_body(text, cell):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        params = {key.lower(): value for key, value in params.items()}
        model = positional[-1].lower()
        if not model.startswith("sky130_fd_pr__"):
            continue
        devices.append(Device(cell, words[0].lower(), model, tuple(positional[:-1]), params))
    if not devices:
        raise ModelError(f"subcircuit {cell} holds no kit device")
    return devices


def shifted(text, device, amount):
    """The netlist with one device moved by amount of its own mismatch.

    A threshold shift is a source in series with the gate, Vg' = Vg - amount,
    which is what the kit's delvto does for either polarity. A relative shift
    scales a resistor's length or a capacitor's width, or puts that share of
    a finger capacitor beside it.
    """
    lines = text.splitlines()
    inside = False
    start = None
    for number, raw in enumerate(lines):
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == device.cell:
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0].lower() == device.instance:
            start = number
            break
    if start is None:
        raise ModelError(f"{device.cell}.{device.instance} is not in the netlist")
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    statement = " ".join([lines[start]] + [line.lstrip()[1:] for line in lines[start + 1:end]])
    words = statement.split()

    if device.kind == "vth":
        gate = device.nodes[1]
        words[2] = SHIFT_NODE
        extra = [f"voffset_source {SHIFT_NODE} {gate} dc {-amount:.6e}"]
    elif device.model in FINGER_CAPACITORS:
        value = FINGER_CAPACITORS[device.model][0] * amount
        extra = [f"coffset_source {device.nodes[0]} {device.nodes[1]} {value:.6e}"]
    elif device.kind == "relative":
        key = "l" if "res_" in device.model else "w"
        words = [f"{key}={float(device.params[key]) * (1 + amount):.6g}"
                 if word.lower().startswith(f"{key}=") else word for word in words]
        extra = []
    else:
        raise ModelError(f"{device.cell}.{device.instance}: no mismatch kind for {device.model}")
    return "\n".join(lines[:start] + [" ".join(words)] + extra + lines[end:]) + "\n"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def by_part(rows):
    """Root-sum-square of the contributions of each part, largest first."""
    parts = {}
    for row in rows:
        parts.setdefault(row["part"], []).append(row["offset_v"])
    table = [(part, float(np.sqrt(np.sum(np.square(values))))) for part, values in parts.items()]
    return sorted(table, key=lambda item: -item[1])


def total(rows):
    return float(np.sqrt(np.sum(np.square([row["offset_v"] for row in rows]))))


def write_table(path, rows, nominal_v):
    parts = by_part(rows)
    lines = ["| Part | Offset sigma (mV) |", "|---|---|"]
    lines += [f"| {part} | {value * 1e3:.3f} |" for part, value in parts]
    lines += [f"| root-sum-square | {total(rows) * 1e3:.3f} |", "",
              f"Nominal offset {nominal_v * 1e3:.4f} mV.", "",
              "| Device | Part | Sigma | Unit | Offset at +1 sigma (mV) |", "|---|---|---|---|---|"]
    for row in rows:
        unit = "mV" if row["kind"] == "vth" else "%"
        scale = 1e3 if row["kind"] == "vth" else 1e2
        lines.append(f"| {row['device']} | {row['part']} | {row['sigma'] * scale:.3f} | {unit} "
                     f"| {row['offset_v'] * 1e3:+.4f} |")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def offset_of(found, name):
    return blocks.need(found, "offset_mv", name) * 1e-3


def main():
    try:
        folder, header, netlist = blocks.run_paths(os.environ)
        jobs = int(os.environ.get("OFFSET_JOBS", "1"))
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise ModelError("PDK_ROOT is not set")
        coefficients = read_coefficients(Path(pdk) / GLOBALS)
        text = Path(netlist).read_text()
        cells = os.environ.get("OFFSET_CELLS", " ".join(CELLS)).split()
        devices = [device for cell in cells for device in read_devices(text, cell)]

        folder = Path(folder)
        runs = [("nominal", text)]
        sigmas = {}
        for device in devices:
            name = f"{device.cell}.{device.instance}"
            sigmas[name] = sigma(device, coefficients)
            runs.append((name, shifted(text, device, sigmas[name])))

        def run(item):
            name, variant = item
            safe = name.replace(".", "_")
            path = folder / f"{safe}.spice"
            path.write_text(variant)
            return name, blocks.simulate(blocks.compose(BENCH, header, path), folder, safe)

        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            results = dict(pool.map(run, runs))

        nominal = offset_of(results["nominal"], "nominal")
        rows = []
        for device in devices:
            name = f"{device.cell}.{device.instance}"
            rows.append({"device": name, "part": device.part, "kind": device.kind,
                         "sigma": sigmas[name], "offset_v": offset_of(results[name], name) - nominal})
        write_table(folder / "offset_sources.md", rows, nominal)
    except (ModelError, OSError, ValueError) as error:
        print(f"offset_sources: {error}", file=sys.stderr)
        return 1

    print(f"nominal_offset_mv = {nominal * 1e3:.6g}")
    for part, value in by_part(rows):
        print(f"{re.sub(r'[^a-z]+', '_', part.lower()).strip('_')}_mv = {value * 1e3:.6g}")
    print(f"rss_offset_mv = {total(rows) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
