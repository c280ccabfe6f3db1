#!/usr/bin/env python3
# ==============================================================================
# cdac_array_gen.py    types out the netlist of cdac_array.spice
# ==============================================================================

import sys
from pathlib import Path

UNIT_W_UM = 2.0
UNIT_L_UM = 2.0
GROUPS = 8
DUMMIES = 100             # ring around the two mirrored 16 x 16 sides: 18 x 34 - 512
PLATE_FF_PER_UNIT = 0.6   # metal 3 bottom plate 0.5 fF and its group route 0.1 fF
TOP_WIRE_FF = 40.0        # metal 4 top straps over one side


def unit(name, top, bottom):
    return (f"x{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 "
            f"w={UNIT_W_UM:g} l={UNIT_L_UM:g}")


def side(letter, top):
    lines = []
    for group in reversed(range(GROUPS)):
        bottom = f"{letter}{group}"
        lines.append(f"* group {group}, side {letter}")
        for index in range(2 ** group):
            lines.append(unit(f"c{letter}{group}_{index}", top, bottom))
        lines.append(f"cw_{bottom} {bottom} vss {PLATE_FF_PER_UNIT * 2 ** group:g}f")
        lines.append("")
    lines.append(f"* LSB-down unit, side {letter}")
    lines.append(unit(f"c{letter}l_0", top, f"{letter}l"))
    lines.append(f"cw_{letter}l {letter}l vss {PLATE_FF_PER_UNIT:g}f")
    lines.append(f"cw_{top} {top} vss {TOP_WIRE_FF:g}f")
    lines.append("")
    return lines


def netlist():
    ports = ["top_p", "top_n"]
    ports += [f"p{g}" for g in reversed(range(GROUPS))] + ["pl"]
    ports += [f"n{g}" for g in reversed(range(GROUPS))] + ["nl", "vss"]
    lines = [
        "* " + "=" * 78,
        "* cdac_array.spice    two 256-unit LSB-down arrays with dummies",
        "* " + "=" * 78,
        "* Typed out by circuit/cdac_array_gen.py; edit the script, not this file.",
        "* One instance for each unit, so that each unit draws its own mismatch.",
        "* The cw_ capacitors are estimated wire and plate loads until the array",
        "* is drawn and extracted.",
        "",
        ".subckt cdac_array " + " ".join(ports),
        "",
    ]
    lines += side("p", "top_p")
    lines += side("n", "top_n")
    lines.append("* dummy ring")
    for index in range(DUMMIES):
        lines.append(unit(f"cd_{index}", "vss", "vss"))
    lines += ["", ".ends cdac_array", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("cdac_array.spice")
    target.write_text(netlist())
