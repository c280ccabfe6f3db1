# ==============================================================================
# test_array_energy.py    known answers for the array's Vref energy
# ==============================================================================

from pathlib import Path

import pytest

from cercapsar import array_energy
from cercapsar.measure import MeasureError

SCHEMATIC = Path(__file__).resolve().parents[1] / "circuit" / "cdac_array.spice"
VREF = array_energy.VREF


def with_lines(tmp_path, *lines):
    text = SCHEMATIC.read_text().replace(".ends cdac_array", "\n".join(lines) + "\n.ends cdac_array")
    path = tmp_path / "cdac_array.spice"
    path.write_text(text)
    return path


def test_units_alone_give_the_ideal_energy():
    units, wiring = array_energy.read_array(SCHEMATIC, 1.0)
    assert wiring == {}
    assert array_energy.energy(units) / VREF ** 2 == pytest.approx(81.06, abs=0.01)


def test_plate_to_vss_costs_half_the_levels():
    # p7 goes from Vcm to Vref in four of the eight levels, and n7 in the
    # other four, so each 1 F to vss costs 0.5 x 0.6 V x Vref on average
    for plate in ("p7", "n7"):
        units, wiring = array_energy.read_array(SCHEMATIC, 1.0)
        bare = array_energy.energy(units)
        units[(plate, "vss")] = 1.0
        assert array_energy.energy(units) - bare == pytest.approx(0.5 * 0.6 * VREF, rel=1e-6)


def test_coupling_between_groups_one_side():
    # p7 and p6 moving apart draw 0.6 V twice, together once: 0.5 Vref^2 per F
    units, _ = array_energy.read_array(SCHEMATIC, 1.0)
    bare = array_energy.energy(units)
    units[("p7", "p6")] = 1.0
    assert array_energy.energy(units) - bare == pytest.approx(0.5 * VREF ** 2, rel=1e-6)


def test_parts_add_up(tmp_path):
    path = with_lines(tmp_path, "cw1 p7 vss 20f", "cw2 p6 p7 5f", "cw3 top_p vss 100f", "cw4 p3 top_p 2f")
    units, wiring = array_energy.read_array(path, 9.25e-15)
    figures = array_energy.parts(units, wiring, device_top=50e-15)
    total = figures["units_pj"] + figures["device_top_pj"]
    total += sum(figures[name] for name, _ in array_energy.PARTS)
    assert total == pytest.approx(figures["array_pj"], rel=1e-12)
    assert figures["plate_vss_ff"] == pytest.approx(20e-15)
    assert figures["plate_plate_ff"] == pytest.approx(5e-15)
    assert figures["top_ff"] == pytest.approx(100e-15)
    assert figures["own_top_ff"] == pytest.approx(2e-15)
    assert figures["plate_vss_pj"] > 0 and figures["plate_plate_pj"] > 0
    assert figures["device_top_pj"] > 0

    # each capacitor counted once: the whole network in one go
    network = dict(units)
    for pair, value in wiring.items():
        network[pair] = network.get(pair, 0.0) + value
    network[("top_p", "vss")] += 50e-15
    network[("top_n", "vss")] = network.get(("top_n", "vss"), 0.0) + 50e-15
    assert figures["array_pj"] == pytest.approx(array_energy.energy(network), rel=1e-9)


def test_garbled_capacitor_fails(tmp_path):
    path = with_lines(tmp_path, "cw1 p7 vss twenty")
    with pytest.raises(MeasureError):
        array_energy.read_array(path, 9.25e-15)


def test_netlist_without_units_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt cdac_array top_p top_n vss\ncw1 top_p vss 1f\n.ends\n")
    with pytest.raises(MeasureError):
        array_energy.read_array(path, 9.25e-15)


def test_other_cells_are_not_read(tmp_path):
    text = ".subckt preamp inp inn\ncload inp inn 40f\n.ends preamp\n" + SCHEMATIC.read_text()
    path = tmp_path / "cells.spice"
    path.write_text(text)
    units, wiring = array_energy.read_array(path, 1.0)
    assert wiring == {}
    assert sum(units.values()) == 612


# ------------------------------------------------------------------------------
# Routes between the blocks
# ------------------------------------------------------------------------------

def converter(tmp_path, *lines):
    text = ".subckt sar_adc vinp top_p p7 p6 vss\n" + "\n".join(lines) + "\n.ends sar_adc\n"
    path = tmp_path / "sar_adc.spice"
    path.write_text(text)
    return path


def test_routes_read_only_the_array_nets(tmp_path):
    path = converter(tmp_path, "cw_vinp vinp vss 30f", "cw_p7 p7 vss 5.4f", "cw_p7_p6 p7 p6 1.7f",
                     "cw_top top_p vss 2p")
    routes = array_energy.read_routes(path)
    assert routes == {("p7", "vss"): pytest.approx(5.4e-15), ("p7", "p6"): pytest.approx(1.7e-15),
                      ("top_p", "vss"): pytest.approx(2e-12)}


def test_routes_of_other_cells_are_not_read(tmp_path):
    path = converter(tmp_path, "cw_p7 p7 vss 5f")
    path.write_text(".subckt cdac_array top_p p7 vss\ncw1 p7 vss 80f\n.ends cdac_array\n" + path.read_text())
    assert array_energy.read_routes(path) == {("p7", "vss"): pytest.approx(5e-15)}


def test_converter_routes_are_all_read():
    converter_file = SCHEMATIC.parent / "sar_adc.spice"
    routes = array_energy.read_routes(converter_file)
    plates = [pair for pair in routes if "vss" in pair and set(pair) & set(array_energy.PLATES)]
    between = [pair for pair in routes if set(pair) <= set(array_energy.PLATES)]
    assert len(plates) == 18 and len(between) == 16
    assert ("top_p", "top_n") in routes


def test_route_to_vss_and_between_groups(tmp_path):
    # same known answers as the array's own wiring: 0.5 x 0.6 V x Vref per F
    # from p7 to vss, 0.5 Vref^2 per F from p7 to p6
    units, wiring = array_energy.read_array(SCHEMATIC, 1.0)
    routes = {("p7", "vss"): 1.0, ("p6", "p7"): 2.0}
    figures = array_energy.parts(units, wiring, routes=routes)
    assert figures["route_plate_vss_pj"] == pytest.approx(0.5 * 0.6 * VREF, rel=1e-6)
    assert figures["route_plate_plate_pj"] == pytest.approx(2 * 0.5 * VREF ** 2, rel=1e-6)
    assert figures["route_plate_vss_ff"] == 1.0 and figures["route_plate_plate_ff"] == 2.0
    assert figures["route_top_pj"] == 0.0


def test_routes_add_up(tmp_path):
    path = with_lines(tmp_path, "cw1 p7 vss 20f", "cw2 top_p vss 100f")
    units, wiring = array_energy.read_array(path, 9.25e-15)
    routes = {("p3", "vss"): 3e-15, ("n7", "n6"): 1.5e-15, ("top_n", "vss"): 2e-15, ("top_p", "top_n"): 0.2e-15}
    figures = array_energy.parts(units, wiring, device_top=50e-15, routes=routes)
    added = sum(figures["route_" + name] for name, _ in array_energy.PARTS)
    assert figures["array_pj"] + added == pytest.approx(figures["total_pj"], rel=1e-12)
    assert figures["route_top_ff"] == pytest.approx(2.2e-15)
    assert figures["route_top_pj"] > 0

    network = dict(units)
    for extra in (wiring, routes, {("top_p", "vss"): 50e-15, ("top_n", "vss"): 50e-15}):
        for pair, value in extra.items():
            network[pair] = network.get(pair, 0.0) + value
    assert figures["total_pj"] == pytest.approx(array_energy.energy(network), rel=1e-9)


@pytest.mark.parametrize("line", [
    "cw_p7 p7 vinp 5f",     # route to another net
    "cw_p7 p7 vss five",    # garbled value
    "cw_vinp vinp vss 30f", # no route on a plate net
])
def test_bad_routes_fail(tmp_path, line):
    with pytest.raises(MeasureError):
        array_energy.read_routes(converter(tmp_path, line))


def test_missing_converter_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt preamp inp inn\ncload inp inn 40f\n.ends preamp\n")
    with pytest.raises(MeasureError):
        array_energy.read_routes(path)


def test_command_with_missing_routes_fails(tmp_path, capsys):
    status = array_energy.main(["array_energy", str(SCHEMATIC), "9.25", "--routes", str(tmp_path / "none.spice")])
    assert status == 1
    assert "array_energy" in capsys.readouterr().err
