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
        lines.append("")
    lines.append(f"* LSB-down unit, side {letter}")
    lines.append(unit(f"c{letter}l_0", top, f"{letter}l"))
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
        "* Wire loads come from the extracted layout, layout/cdac_array.tcl.",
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
