# ==============================================================================
# array_energy.py    Vref energy of an array netlist by parts
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from cercapsar import measure
from cercapsar.measure import MeasureError

VREF = 1.2
VCM = 0.6
GROUPS = 8
TOPS = ("top_p", "top_n")
PLATES = tuple(f"{side}{group}" for side in "pn" for group in list(range(GROUPS)) + ["l"])
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpna]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def capacitance(text):
    match = NUMBER.match(text.lower())
    if match is None:
        raise MeasureError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_array(path, unit):
    """MIM units (each taken as unit farads) and wiring capacitors of cdac_array.

    In a netlist of several cells only the lines of cdac_array are read.
    """
    lines = Path(path).read_text().splitlines()
    scoped = any([field.lower() for field in line.split()[:2]] == [".subckt", "cdac_array"] for line in lines)
    units, wiring, inside = {}, {}, not scoped
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if scoped and fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "cdac_array"
            continue
        if scoped and fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or fields[0][0] in "*.+":
            continue
        if fields[0][0] in "xX" and "cap_mim_m3_1" in line:
            pair = (fields[1], fields[2])
            units[pair] = units.get(pair, 0.0) + unit
        elif fields[0][0] in "cC":
            if len(fields) < 4:
                raise MeasureError(f"capacitor line too short: {line!r}")
            pair = (fields[1], fields[2])
            wiring[pair] = wiring.get(pair, 0.0) + capacitance(fields[3])
    if not units:
        raise MeasureError(f"no cap_mim_m3_1 unit in {path}")
    return units, wiring


def read_routes(path, cell="sar_adc"):
    """Capacitors of cell that load the array's plates, as the routes between blocks.

    A capacitor from a plate or top plate to any net but another plate, a top
    plate or vss has no place in the linear model and is an error.
    """
    known = set(PLATES) | set(TOPS) | {"vss"}
    routes, inside, found = {}, False, False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*+":
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasureError(f"capacitor line too short: {line!r}")
        pair = (fields[1], fields[2])
        if not set(pair) & (known - {"vss"}):
            continue
        if not set(pair) <= known:
            raise MeasureError(f"route from the array to another net: {line!r}")
        routes[pair] = routes.get(pair, 0.0) + capacitance(fields[3])
    if not found:
        raise MeasureError(f"no cell {cell} in {path}")
    if not routes:
        raise MeasureError(f"no capacitor on the array's nets in {cell} of {path}")
    return routes


# ------------------------------------------------------------------------------
# Switching
# ------------------------------------------------------------------------------

def steps(code):
    """Bottom-plate moves of one conversion that ends in code, decision by decision."""
    moves = []
    for group in reversed(range(GROUPS)):
        high = (code >> (group + 2)) & 1
        moves.append([(f"p{group}", VREF if high else 0.0), (f"n{group}", 0.0 if high else VREF)])
    lsb_down_n = (code >> 1) & 1
    moves.append([("nl", 0.0)] if lsb_down_n else [("pl", 0.0)])
    return moves


def energy(capacitors, codes=measure.LEVEL_CODES):
    """Mean Vref energy over codes, with the top plates left floating after reset at Vcm."""
    nets = sorted({net for pair in capacitors for net in pair} | set(PLATES) | set(TOPS) | {"vss"})
    index = {net: number for number, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for (first, second), value in capacitors.items():
        if first == second:
            continue
        a, b = index[first], index[second]
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value
    tops = [index[net] for net in TOPS]
    held = [number for number in range(len(nets)) if number not in tops]
    plates = [index[net] for net in PLATES]

    energies = []
    for code in codes:
        voltage = np.zeros(len(nets))
        voltage[plates + tops] = VCM
        top_charge = (matrix @ voltage)[tops]
        charge = 0.0
        for decision in steps(code):
            before = voltage.copy()
            for net, level in decision:
                voltage[index[net]] = level
            rest = top_charge - matrix[np.ix_(tops, held)] @ voltage[held]
            voltage[tops] = np.linalg.solve(matrix[np.ix_(tops, tops)], rest)
            moved = matrix @ (voltage - before)
            charge += sum(moved[number] for number in plates if voltage[number] == VREF)
        energies.append(VREF * charge)
    return float(np.mean(energies))


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def is_plate(net):
    return net in PLATES


def is_top(net):
    return net in TOPS


PARTS = (
    ("own_top_pj",    lambda a, b: (is_plate(a) and is_top(b) and a[0] == b[-1])
                                   or (is_plate(b) and is_top(a) and b[0] == a[-1])),
    ("other_top_pj",  lambda a, b: (is_plate(a) and is_top(b) and a[0] != b[-1])
                                   or (is_plate(b) and is_top(a) and b[0] != a[-1])),
    ("plate_vss_pj",  lambda a, b: (is_plate(a) and not is_plate(b) and not is_top(b))
                                   or (is_plate(b) and not is_plate(a) and not is_top(a))),
    ("plate_plate_pj", lambda a, b: is_plate(a) and is_plate(b)),
    ("top_pj",        lambda a, b: (is_top(a) or is_top(b)) and not is_plate(a) and not is_plate(b)),
)


def add_parts(network, wiring, figures, previous, prefix=""):
    for name, belongs in PARTS:
        added = {pair: value for pair, value in wiring.items() if belongs(*pair)}
        for pair, value in added.items():
            network[pair] = network.get(pair, 0.0) + value
        total = energy(network)
        figures[prefix + name] = total - previous
        figures[prefix + name.replace("_pj", "_ff")] = sum(added.values())
        previous = total
    left = set(wiring) - {pair for pair in wiring if any(belongs(*pair) for _, belongs in PARTS)}
    if left:
        raise MeasureError(f"wiring in no part: {sorted(left)}")
    return previous


def parts(units, wiring, device_top=0.0, routes=None):
    """Energy of the units alone, then what each kind of load adds, in joules.

    device_top is the load of the devices on each top plate. It goes in
    first, because a top-plate load changes what every later part costs.
    The routes between the blocks go in last, as parts of their own.
    """
    network = dict(units)
    figures = {"units_pj": energy(network)}
    for top in TOPS:
        network[(top, "vss")] = network.get((top, "vss"), 0.0) + device_top
    figures["device_top_pj"] = energy(network) - figures["units_pj"]
    previous = figures["units_pj"] + figures["device_top_pj"]
    figures["array_pj"] = add_parts(network, wiring, figures, previous)
    if routes is not None:
        figures["total_pj"] = add_parts(network, routes, figures, figures["array_pj"], "route_")
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="Vref energy of an array netlist by parts")
    parser.add_argument("netlist", help="cdac_array as simulated, schematic or extracted")
    parser.add_argument("unit_ff", type=float, help="unit capacitance at the corner (unit_cap's unit_ff)")
    parser.add_argument("--device-top-ff", type=float, default=0.0,
                        help="device load on each top plate, from dac_steps on the bare schematic array")
    parser.add_argument("--routes", help="netlist whose sar_adc holds the estimated routes between blocks")
    args = parser.parse_args(argv[1:])
    try:
        units, wiring = read_array(args.netlist, args.unit_ff * 1e-15)
        routes = read_routes(args.routes) if args.routes else None
        figures = parts(units, wiring, args.device_top_ff * 1e-15, routes)
    except (MeasureError, OSError) as error:
        print(f"array_energy: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        scale = 1e12 if name.endswith("_pj") else 1e15
        print(f"{name} = {value * scale:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
