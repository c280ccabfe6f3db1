# ==============================================================================
# test_model.py    known answers for the behavioural model
# ==============================================================================

import numpy as np
import pytest

from model import bench, blocks, linearity, sar
from model.sar import ModelError

UNIT = 9.25e-15
VREF = 1.2
LSB = 2 * VREF / 1024


def parameters(**changes):
    values = dict(unit_f=UNIT, mismatch=0.0, comparator_noise_v=0.0, comparator_offset_v=0.0,
                  temperature_c=27.0)
    values.update(changes)
    return sar.Parameters(**values)


def centre(code):
    return (np.asarray(code, dtype=float) - 511.5) * LSB


def codes_at(array, vd, rng=None):
    vinp, vinn = sar.sampled_inputs(array.parameters, np.atleast_1d(vd))
    return sar.convert(array, vinp[None], vinn[None], rng)[0]


# ------------------------------------------------------------------------------
# Array and switching sequence
# ------------------------------------------------------------------------------

def test_ideal_array_gives_every_code_centre():
    codes = np.arange(1024)
    array = sar.Array.ideal(parameters())
    expected = np.clip(np.floor(centre(codes) / LSB) + 512, 0, 1023)
    assert np.array_equal(codes_at(array, centre(codes)), expected)
    assert np.array_equal(expected, codes)


def test_ideal_array_clips_beyond_full_scale():
    array = sar.Array.ideal(parameters())
    assert list(codes_at(array, [-1.5, 1.5])) == [0, 1023]


def test_unit_added_to_group_7_moves_level_571_by_two_codes():
    units = dict(sar.IDEAL_UNITS, p7=129, n7=129)
    array = sar.Array.ideal(parameters(units=units))
    assert codes_at(array, centre(571))[0] == 569


def test_dead_lsb_down_unit_loses_the_codes_it_decides():
    # With the P-side unit open, a D9 that finds the P side higher moves
    # nothing, so D10 repeats it and every code ending in binary 01 is lost.
    caps = {plate: np.full((1, sar.IDEAL_UNITS[plate]), UNIT) for plate in sar.PLATES}
    caps["pl"][:] = 0.0
    array = sar.Array(parameters(), caps)
    ramp = np.linspace(-1.05 * VREF, 1.05 * VREF, 1024 * 16)
    codes = codes_at(array, ramp)
    assert linearity.missing_codes(codes) == 256
    assert not np.any(np.isin(codes, np.arange(1, 1024, 4)))


def test_offset_shifts_the_transfer_without_changing_it():
    # a threshold on top_p - top_n, which starts at -Vd
    shifted = sar.Array.ideal(parameters(comparator_offset_v=3 * LSB))
    levels = linearity.transitions(shifted)
    bare = linearity.transitions(sar.Array.ideal(parameters()))
    assert levels - bare == pytest.approx(np.full_like(levels, -3 * LSB), abs=1e-6 * LSB)
    dnl, inl = linearity.dnl_inl(levels)
    assert np.max(np.abs(dnl)) < 1e-6 and np.max(np.abs(inl)) < 1e-6


def test_top_plate_load_keeps_codes():
    wiring = {("top_p", "vss"): 200e-15, ("top_n", "vss"): 200e-15}
    array = sar.Array.ideal(parameters(wiring=wiring))
    codes = np.arange(1024)
    assert np.array_equal(codes_at(array, centre(codes)), codes)


# ------------------------------------------------------------------------------
# DNL, INL and SNDR
# ------------------------------------------------------------------------------

def test_known_transfer_gives_known_dnl_and_inl():
    widths = np.ones(1022)
    widths[100] = 1.5
    widths[600] = 0.5
    levels = np.concatenate(([0.0], np.cumsum(widths))) * LSB
    dnl, inl = linearity.dnl_inl(levels)
    assert dnl[100] == pytest.approx(0.5) and dnl[600] == pytest.approx(-0.5)
    assert np.max(np.abs(np.delete(dnl, [100, 600]))) == pytest.approx(0.0, abs=1e-9)
    assert inl[101:601] == pytest.approx(np.full(500, 0.5))
    assert np.max(np.abs(inl)) == pytest.approx(0.5)


def test_bowed_transfer_gives_its_inl():
    index = np.arange(1023)
    bow = 0.8 * (1 - ((index - 511) / 511) ** 2)
    dnl, inl = linearity.dnl_inl((index + bow) * LSB)
    assert np.max(inl) == pytest.approx(0.8)
    assert np.max(np.abs(dnl)) == pytest.approx(0.8 * (2 * 511 - 1) / 511 ** 2, rel=1e-6)


def test_sine_with_known_noise_gives_the_textbook_sndr():
    noise = 0.5e-3
    samples, cycles, amplitude = 8192, 4093, VREF * 0.999
    array = sar.Array.ideal(parameters(comparator_noise_v=noise, kt_c=False))
    vd, _ = linearity.coherent_sine(samples, cycles, amplitude, 625e3)
    codes = codes_at(array, vd, np.random.default_rng(3))
    expected = linearity.textbook_sndr_db(amplitude, LSB, noise)
    assert linearity.sndr_db(codes, cycles) == pytest.approx(expected, abs=0.2)


def test_noiseless_full_scale_sine_gives_6_02_n_plus_1_76():
    samples, cycles = 8192, 4093
    array = sar.Array.ideal(parameters())
    vd, _ = linearity.coherent_sine(samples, cycles, VREF * 0.999, 625e3)
    sndr = linearity.sndr_db(codes_at(array, vd), cycles)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 + 20 * np.log10(0.999), abs=0.2)


def test_mismatch_draws_stay_within_the_estimate():
    array = sar.Array.drawn(parameters(mismatch=0.0022), 20, np.random.default_rng(5))
    dnl, inl = linearity.dnl_inl(linearity.transitions(array))
    assert 0.02 < np.max(np.abs(dnl)) < 0.35
    assert 0.02 < np.max(np.abs(inl)) < 0.25


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_missing_unit_count_fails():
    units = dict(sar.IDEAL_UNITS)
    del units["n3"]
    with pytest.raises(ModelError, match="n3"):
        parameters(units=units)


@pytest.mark.parametrize("name, value", [("comparator_noise_v", float("nan")),
                                         ("unit_f", 0.0),
                                         ("mismatch", "0.2%")])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(ModelError, match=name):
        parameters(**{name: value})


def test_netlist_without_a_group_fails(tmp_path):
    path = tmp_path / "cells.spice"
    lines = [".subckt cdac_array top_p top_n p7 p6 p5 p4 p3 p2 p1 p0 pl n7 n6 n5 n4 n3 n2 n1 n0 nl vss"]
    lines += [f"x{plate} {sar.own_top(plate)} {plate} sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
              for plate in sar.PLATES if plate != "p4"]
    path.write_text("\n".join(lines + ["cw1 top_p vss 31f", ".ends"]) + "\n")
    with pytest.raises(ModelError, match="p4"):
        blocks.read_array(path)


def test_garbled_wiring_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cdac_array top_p vss\ncw1 top_p vss thirty\n.ends\n")
    with pytest.raises(ModelError, match="thirty"):
        blocks.read_array(path)


def test_unprinted_figure_fails():
    found = blocks.figures("quiet_resistors = 1\na poly resistor made no noise\n", "comparator_noise")
    with pytest.raises(ModelError, match="noise_mv was not printed"):
        blocks.need(found, "noise_mv", "comparator_noise")


def test_bench_prints_no_figure_without_its_netlist(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_FCLK", "1e7")
    monkeypatch.setattr(blocks, "simulate", lambda deck, folder, name: {})
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model:" in captured.err


def test_compose_drops_the_decks_corner_values(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n.param vcm=0.6\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vdd=1.8 vcm=0.6 vx=0\nv1 a 0 {vdd}\n.control\nop\n.endc\n.end\n")
    text = blocks.compose(deck, header, tmp_path / "cells.spice", record=["print v(a)"])
    assert ".param vx=0" in text and "vdd=1.8" not in text
    assert text.index("print v(a)") < text.index(".endc")


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_agreement_of_known_codes():
    from model import agreement
    levels = (24, 150, 301, 452, 571, 722, 873, 999)
    model = np.array(levels) + [0, 0, 1, 0, 0, 0, 0, 1]
    transistors = np.array(levels) + [0, 0, 0, 0, -1, 0, 0, 1]
    figures = agreement.compare(levels, model, transistors)
    assert figures["model_mean_error_lsb"] == pytest.approx(0.25)
    assert figures["transistor_mean_error_lsb"] == pytest.approx(0.0)
    assert figures["gap_lsb"] == pytest.approx(0.25)
    assert figures["worst_gap_lsb"] == pytest.approx(1.0)


def test_ideal_parameters_convert_the_levels_exactly():
    from model import agreement
    levels = (24, 150, 301, 452, 571, 722, 873, 999)
    assert list(agreement.model_codes(parameters(), levels)) == list(levels)
