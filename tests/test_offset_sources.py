# ==============================================================================
# test_offset_sources.py    known answers for the offset by source
# ==============================================================================

import numpy as np
import pytest

from cercapsar import comparator_memory, offset_sources
from model.sar import ModelError

# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------
# The matching constants are typed in from the kit's global models, in its
# own line format.

GLOBALS = """\
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq Poly resistor
"""

NETLIST = """\
* cells
.subckt amp inp inn outp outn vdd vss
xmpp   outn  inp   tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=40  l=0.75 nf=8
+      ad=5.8   as=7.25  pd=42.32  ps=52.9
xmpn   outp  inn   tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=40  l=0.75 nf=8
+      ad=5.8   as=7.25  pd=42.32  ps=52.9
xrlp   outp  vss   vss   sky130_fd_pr__res_high_po w=0.35 l=130
xcc    outp  outn  vss   sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield
xbuf   outp  outn  vdd   vss   helper
.ends amp
.subckt other a b
xmpp   a  b  a  a   sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


@pytest.fixture
def coefficients(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(GLOBALS)
    return offset_sources.read_coefficients(path)


def device(devices, name):
    return next(item for item in devices if item.instance == name)


# ------------------------------------------------------------------------------
# Coefficients and sigmas
# ------------------------------------------------------------------------------

def test_coefficients_read(coefficients):
    assert coefficients["sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(10.89e-3)
    assert coefficients["sw_mm_sky130_fd_pr__res_high_po"] == pytest.approx(2.06e-2)


def test_coefficients_missing_or_empty(tmp_path):
    with pytest.raises(ModelError):
        offset_sources.read_coefficients(tmp_path / "absent.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".param\n+ something_else = 1\n")
    with pytest.raises(ModelError):
        offset_sources.read_coefficients(empty)


def test_sigmas(coefficients):
    devices = offset_sources.read_devices(NETLIST, "amp")
    assert [item.instance for item in devices] == ["xmpp", "xmpn", "xrlp", "xcc"]
    pair = offset_sources.sigma(device(devices, "xmpp"), coefficients)
    assert pair == pytest.approx(10.89e-3 / np.sqrt(30))
    load = offset_sources.sigma(device(devices, "xrlp"), coefficients)
    assert load == pytest.approx(0.0206 / np.sqrt(0.35 * 130))
    finger = offset_sources.sigma(device(devices, "xcc"), coefficients)
    assert finger == pytest.approx(0.0283 / np.sqrt(2 * 11.5 * 11.7))


def test_sigma_without_coefficient_fails(coefficients):
    devices = offset_sources.read_devices(NETLIST.replace("pfet_01v8_lvt", "pfet_01v8_hvt"), "amp")
    with pytest.raises(ModelError):
        offset_sources.sigma(device(devices, "xmpp"), coefficients)


def test_missing_subcircuit_fails():
    with pytest.raises(ModelError):
        offset_sources.read_devices(NETLIST, "preamp")
    with pytest.raises(ModelError):
        offset_sources.read_devices(NETLIST.replace(".ends amp", ""), "amp")


# ------------------------------------------------------------------------------
# Shifts
# ------------------------------------------------------------------------------

def test_threshold_shift_is_a_gate_source():
    devices = offset_sources.read_devices(NETLIST, "amp")
    text = offset_sources.shifted(NETLIST, device(devices, "xmpn"), 2e-3)
    shifted = offset_sources.read_devices(text, "amp")
    assert device(shifted, "xmpn").nodes == ("outp", offset_sources.SHIFT_NODE, "tail", "vdd")
    assert device(shifted, "xmpp").nodes == ("outn", "inp", "tail", "vdd")
    assert device(shifted, "xmpn").params["ad"] == "5.8"
    source = [line for line in text.splitlines() if line.startswith("voffset_source")]
    assert source == [f"voffset_source {offset_sources.SHIFT_NODE} inn dc -2.000000e-03"]
    # the other cell's device of the same name is left alone
    assert offset_sources.read_devices(text, "other")[0].nodes == ("a", "b", "a", "a")


def test_relative_shifts():
    devices = offset_sources.read_devices(NETLIST, "amp")
    text = offset_sources.shifted(NETLIST, device(devices, "xrlp"), 0.01)
    assert device(offset_sources.read_devices(text, "amp"), "xrlp").params["l"] == "131.3"
    text = offset_sources.shifted(NETLIST, device(devices, "xcc"), 0.5)
    assert "coffset_source outp outn 3.730000e-14" in text


def test_shift_of_absent_device_fails():
    devices = offset_sources.read_devices(NETLIST, "amp")
    with pytest.raises(ModelError):
        offset_sources.shifted(NETLIST.replace("xrlp ", "xrlq "), device(devices, "xrlp"), 0.01)


# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

def rows(values):
    return [{"part": part, "offset_v": value} for part, value in values]


def test_parts_add_in_power_largest_first():
    table = offset_sources.by_part(rows([("pair", 3e-3), ("load", 1e-3), ("pair", -4e-3)]))
    assert table[0] == ("pair", pytest.approx(5e-3))
    assert table[1] == ("load", pytest.approx(1e-3))
    table = offset_sources.by_part(rows([("load", 1e-3), ("pair", -4e-3), ("pair", 3e-3)]))
    assert [part for part, _ in table] == ["pair", "load"]
    assert offset_sources.total(rows([("a", 3e-3), ("b", -4e-3)])) == pytest.approx(5e-3)


# ------------------------------------------------------------------------------
# Memory cases
# ------------------------------------------------------------------------------

DECK = """\
comparator_offset
.param vx=0 vneg=-20m decision=2 sampling=1
.control
let decision = 2
.endc
"""


def test_case_deck_sets_residue_and_decision():
    text = comparator_memory.case_deck(DECK, 0.02, 12)
    assert ".param vx=0 vneg=0.02 decision=12 sampling=1" in text
    assert "let decision = 12" in text
    assert "decision=2" not in text


def test_case_deck_without_its_lines_fails():
    with pytest.raises(ModelError):
        comparator_memory.case_deck(DECK.replace("let decision = 2\n", ""), 0.02, 12)
    with pytest.raises(ModelError):
        comparator_memory.case_deck(DECK + DECK, 0.02, 12)


def test_memory_and_hold_against_the_low_case():
    values = comparator_memory.figures({"after_low": 1e-3, "after_high": 1.5e-3, "late": 0.2e-3})
    assert values["memory_mv"] == pytest.approx(0.5)
    assert values["hold_mv"] == pytest.approx(-0.8)
    values = comparator_memory.figures({"after_low": 1.5e-3, "after_high": 1e-3, "late": 2e-3})
    assert values["memory_mv"] == pytest.approx(-0.5)
    assert values["hold_mv"] == pytest.approx(0.5)
    with pytest.raises(ModelError):
        comparator_memory.figures({"after_low": 1e-3, "late": 1e-3})
