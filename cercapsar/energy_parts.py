# ==============================================================================
# energy_parts.py    parts of the Vref energy per conversion
# ==============================================================================

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from cercapsar import measure

VREF = 1.2
VCM = 0.6
GROUPS = 8
PLATE_FF_PER_UNIT = 0.6    # estimated plate and route load of the undrawn array
UNIT_FF = {"tt_1v80_27c": 9.25, "ss_1v62_m20c": 11.24, "ff_1v98_85c": 7.52}
PLATES = [(str(group), 2 ** group) for group in reversed(range(GROUPS))] + [("l", 1)]

# as signoff runs ngspice; the kit's models need the HSPICE mode
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


# ------------------------------------------------------------------------------
# Array network
# ------------------------------------------------------------------------------

def side_charge(up, lsb_down, unit, plate, top):
    """Charge that Vref gives one side over D1 to D9; up[k] sends group k to Vref."""
    units = np.array([2.0 ** group for group in range(GROUPS)] + [1.0])
    array, wire = units * unit, units * plate
    bottom = np.full(GROUPS + 1, VCM)
    held = np.sum(array * (VCM - bottom)) + top * VCM
    top_v, charge = VCM, 0.0
    steps = [(group, VREF if up[group] else 0.0) for group in reversed(range(GROUPS))]
    steps.append((GROUPS, 0.0 if lsb_down else VCM))
    for index, level in steps:
        before, before_top = bottom.copy(), top_v
        bottom[index] = level
        top_v = (held + np.sum(array * bottom)) / (np.sum(array) + top)
        at_ref = bottom == VREF
        charge += np.sum(array[at_ref] * ((bottom[at_ref] - top_v) - (before[at_ref] - before_top)))
        charge += np.sum(wire[at_ref] * (bottom[at_ref] - before[at_ref]))
    return charge


def network_energy(unit, plate=0.0, top=0.0):
    """Mean Vref energy of the eight levels for linear plates and top-plate load."""
    energies = []
    for code in measure.LEVEL_CODES:
        up = [(code >> (group + 2)) & 1 for group in range(GROUPS)]
        lsb_down_n = (code >> 1) & 1
        charge = side_charge(up, 1 - lsb_down_n, unit, plate, top)
        charge += side_charge([1 - bit for bit in up], lsb_down_n, unit, plate, top)
        energies.append(VREF * charge)
    return float(np.mean(energies))


def top_load(unit, lsb_mv):
    """Top-plate load that scales the ideal LSB down to the one dac_steps measured."""
    return 256 * unit * (measure.lsb_volts(VREF) * 1e3 / lsb_mv - 1.0)


# ------------------------------------------------------------------------------
# Plate bench
# ------------------------------------------------------------------------------
# Every P plate goes from Vcm to Vref once and every N plate to ground, as in
# any conversion, with the top plate held at Vcm. What Vref gives beyond the
# linear plates belongs to the devices on the bottom plates. Variant B puts
# ideal switches in place of the input switches, C also drops the legs'
# junctions, so the differences isolate those parts.

def without_junctions(driver):
    lines, in_leg = [], False
    for line in driver.splitlines():
        if re.match(r"^xl[rcg]\s", line):
            in_leg = True
        elif not line.startswith("+"):
            in_leg = False
        if in_leg:
            line = re.sub(r"\b(ad|as|pd|ps)=(\{[^}]*\}|\S+)", r"\1=0", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def plate_deck(header, root, driver, unit, ideal_switch, sized):
    lines = ["plate bench", header, f".include {root}/circuit/sample_switch.spice", driver,
             "vdd_src vdd 0 {vdd}",
             "vref_src vref_s 0 {vref}",
             "rref vref_s vref {rref}",
             "vcm_src vcm_s 0 {vcm}",
             "rcm vcm_s vcm {rcm}",
             "vtop top 0 {vcm}",
             "vin in 0 0.3",
             "vsmp smp 0 pwl(0 {vdd} 100n {vdd} 100.3n 0 1104n 0 1104.3n {vdd})",
             "vsmp_b smp_b 0 pwl(0 0 100n 0 100.3n {vdd} 1104n {vdd} 1104.3n 0)",
             "vdrv smp_drv 0 pwl(0 {vdd} 102n {vdd} 102.3n 0 1102n 0 1102.3n {vdd})",
             ".model ideal_switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e12"]
    for index, (name, units) in enumerate(PLATES):
        edge = 205 + 100 * index
        lines.append(f"vctl{name} ctl{name} 0 pwl(0 0 {edge}n 0 {edge + 0.3}n {{vdd}} 1102n {{vdd}} 1102.3n 0)")
        for side in "pn":
            bottom = f"{side}{name}"
            if name == "l":
                up, dn = "0", (f"ctl{name}" if side == "p" else "0")
            else:
                up, dn = (f"ctl{name}", "0") if side == "p" else ("0", f"ctl{name}")
            size = f" units={units}" if sized else ""
            lines.append(f"xd{bottom} {bottom} vref vcm smp_drv {up} {dn} vdd 0 switch_driver{size}")
            if ideal_switch:
                lines.append(f"s{bottom} in {bottom} smp 0 ideal_switch")
            else:
                lines.append(f"xs{bottom} in {bottom} smp smp_b vdd 0 sample_switch units={units}")
            lines.append(f"c{bottom} {bottom} top {units * unit:.6g}")
            lines.append(f"cw{bottom} {bottom} 0 {units * PLATE_FF_PER_UNIT * 1e-15:.6g}")

    # channel charge of the P-side legs: Vref on at 1090 ns, Vcm on at 150 ns
    lines += [".control", "set num_threads=1"]
    probes = [(f"@m.xdp{name}.x{leg}.msky130_fd_pr__{device}[{q}]", kind)
              for name, _ in PLATES[:GROUPS] for q in ("qd", "qs")
              for leg, device, kind in (("lr", "pfet_01v8_lvt", "ref"), ("lc", "nfet_01v8_lvt", "cm"))]
    lines += ["save i(vref_src) " + " ".join(probe for probe, _ in probes), "tran 0.05n 1160n",
              "meas tran q_total integ i(vref_src) from=50n to=1150n",
              "meas tran q_return integ i(vref_src) from=1101n to=1112n"]
    for index, (probe, kind) in enumerate(probes):
        lines.append(f"meas tran {kind}_late_{index} find {probe} at=1090n")
        lines.append(f"meas tran {kind}_early_{index} find {probe} at=150n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def plate_run(header, root, unit, variant, sized):
    driver = Path(root, "circuit/switch_driver.spice").read_text()
    if variant == "C":
        driver = without_junctions(driver)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        deck = Path(folder, "plates.sp")
        deck.write_text(plate_deck(header, root, driver, unit, variant in "BC", sized))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}
    if "q_total" not in values:
        raise RuntimeError(f"plate bench {variant} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    channel = {kind: sum(abs(values[f"{kind}_late_{index}"] - values[f"{kind}_early_{index}"])
                         for index in range(4 * GROUPS) if f"{kind}_late_{index}" in values)
               for kind in ("ref", "cm")}
    return -values["q_total"], -values["q_return"], channel


def model_header(run_deck):
    """Models, temperature and corner parameters of a signoff run deck."""
    lines = []
    for line in Path(run_deck).read_text().splitlines():
        if line.startswith(".include cells.spice"):
            break
        lines.append(line)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="parts of the Vref energy per conversion, in pJ")
    parser.add_argument("corner", choices=sorted(UNIT_FF))
    parser.add_argument("run_deck", help="run.sp of any signoff run at that corner, for its models")
    parser.add_argument("lsb_mv", type=float, help="measured_lsb_mv of dac_steps at that corner")
    parser.add_argument("--root", default=".", help="project tree whose circuits are measured")
    parser.add_argument("--unsized", action="store_true", help="drivers without a units parameter")
    args = parser.parse_args(argv[1:])

    unit = UNIT_FF[args.corner] * 1e-15
    plate = PLATE_FF_PER_UNIT * 1e-15
    top = top_load(unit, args.lsb_mv)
    ideal = network_energy(unit)
    with_top = network_energy(unit, top=top)
    with_wire = network_energy(unit, plate, top)

    header = model_header(args.run_deck)
    root = str(Path(args.root).resolve())
    full, _, _ = plate_run(header, root, unit, "A", not args.unsized)
    no_switch, _, _ = plate_run(header, root, unit, "B", not args.unsized)
    bare, returned, channel = plate_run(header, root, unit, "C", not args.unsized)
    formed = channel["ref"]
    linear = sum(units for _, units in PLATES[:GROUPS]) * (unit + plate) * (VREF - VCM)

    parts = {
        "ideal_pj": ideal,
        "top_plate_pj": with_top - ideal,
        "plate_wire_pj": with_wire - with_top,
        "input_switches_pj": VREF * (full - no_switch),
        "leg_junctions_pj": VREF * (no_switch - bare),
        "ref_channel_pj": VREF * (formed + returned),
        "driver_other_pj": VREF * (bare - linear - (formed + returned)),
    }
    for name, value in parts.items():
        print(f"{name} = {value * 1e12:.4f}")
    print(f"top_load_ff = {top * 1e15:.1f}")
    print(f"channel_formed_fc = {formed * 1e15:.2f}")
    print(f"channel_returned_fc = {-returned * 1e15:.2f}")
    print(f"cm_channel_formed_fc = {channel['cm'] * 1e15:.2f}")
    print(f"sum_pj = {sum(parts.values()) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
