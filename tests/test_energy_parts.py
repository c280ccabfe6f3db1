# ==============================================================================
# test_energy_parts.py    known answers for the Vref energy network
# ==============================================================================

import pytest

from cercapsar import energy_parts


def test_ideal_energy_of_the_eight_levels():
    # 81.06 Cu Vref^2 for this switching scheme over the eight levels
    energy = energy_parts.network_energy(1.0)
    assert energy / energy_parts.VREF ** 2 == pytest.approx(81.06, abs=0.01)


def test_energy_scales_with_the_unit():
    small = energy_parts.network_energy(9.25e-15)
    assert energy_parts.network_energy(18.5e-15) == pytest.approx(2 * small, rel=1e-9)


def test_top_plate_load_raises_the_energy():
    # the top plates then follow the bottom plates less, so each unit
    # switched to Vref takes more charge
    unit = 9.25e-15
    loaded = energy_parts.network_energy(unit, top=100e-15)
    assert loaded > energy_parts.network_energy(unit)


def test_bottom_plate_wire_raises_the_energy():
    unit = 9.25e-15
    wired = energy_parts.network_energy(unit, plate=0.6e-15)
    assert wired > energy_parts.network_energy(unit)


def test_top_load_from_the_measured_lsb():
    unit = 1.0
    ideal_mv = 2.34375
    assert energy_parts.top_load(unit, ideal_mv) == pytest.approx(0.0, abs=1e-12)
    assert energy_parts.top_load(unit, ideal_mv / 1.1) == pytest.approx(25.6, rel=1e-9)
    assert energy_parts.top_load(unit, ideal_mv * 1.1) < 0


def test_missing_run_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        energy_parts.model_header(tmp_path / "run.sp")
