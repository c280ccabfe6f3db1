# ==============================================================================
# test_measure.py    known answers for decoding and charge integration
# ==============================================================================

import numpy as np
import pytest

from cercapsar import measure, post
from cercapsar.measure import MeasureError

VDD = 1.8
VREF = 1.2
FCLK = 10e6
PERIOD = 1 / FCLK
CONVERSION = 16 * PERIOD
STEP = 0.5e-9


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def conversion_table(codes, vref_current=-1e-6, sample_current=0.0):
    """A warm-up conversion, then one conversion for each code, back to back.

    Sampling lasts 6 periods and the bits 10. The code of conversion j is
    registered when sampling restarts, so it shows with valid at the start of
    conversion j + 1. The Vref source delivers vref_current (negative into
    its + node) during the bit periods and sample_current for 10 ns after
    sampling restarts.
    """
    shown_codes = np.array([0, measure.START_CODE] + list(codes) + [0])
    time = np.arange(0, (len(codes) + 2) * CONVERSION + 3 * PERIOD, STEP)
    phase = np.mod(time, CONVERSION)
    index = np.floor(time / CONVERSION).astype(int)
    sampling = phase < 6 * PERIOD
    table = {"time": time, "v(sample)": np.where(sampling, VDD, 0.0)}
    current = np.where(sampling, 0.0, vref_current)
    table["i(vref_src)"] = np.where(sampling & (phase < 10e-9) & (index > 0), sample_current, current)
    table["i(vdd_src)"] = np.full_like(time, -20e-6)
    table["i(vcm_src)"] = np.where(np.mod(time, 2 * PERIOD) < PERIOD, 3e-6, -3e-6)

    # each column buffer: 2 uA out of the P source and 1 uA into the N
    # source in the first period of every conversion
    first_period = phase < PERIOD
    table["i(vcol_p)"] = np.where(first_period, -2e-6, 0.0)
    table["i(vcol_n)"] = np.where(first_period, 1e-6, 0.0)
    valid = (index > 0) & (index < len(shown_codes) - 1) & (phase < PERIOD)
    table["v(valid)"] = np.where(valid, VDD, 0.0)
    shown = shown_codes[np.minimum(index, len(shown_codes) - 1)]
    for bit in range(measure.BITS):
        table[f"v(code{bit})"] = np.where((shown >> bit) & 1, VDD, 0.0)
    return table


# ------------------------------------------------------------------------------
# Codes and levels
# ------------------------------------------------------------------------------

def test_level_centres_map_to_their_codes():
    for code in (0, 24, 511, 512, 571, 999, 1023):
        assert measure.ideal_code(measure.level_vd(code, VREF), VREF) == code


def test_ideal_code_clips():
    assert measure.ideal_code(-2 * VREF, VREF) == 0
    assert measure.ideal_code(2 * VREF, VREF) == 1023


def test_decode_reads_bits_msb_first():
    # 24 and 999 are not bit palindromes, so a reversed order gives other codes
    codes = [24, 999, 571]
    table = conversion_table(codes)
    decoded = [code for _, code in measure.decode_codes(table, VDD, PERIOD)]
    assert decoded[:4] == [measure.START_CODE] + codes


def test_codes_follow_their_conversion_starts():
    codes = list(measure.LEVEL_CODES)
    table = conversion_table(codes)
    starts = measure.conversion_starts(table, VDD)
    assert np.allclose(starts[:3], 6 * PERIOD + np.arange(3) * CONVERSION, atol=STEP)
    assert measure.codes_after(measure.decode_codes(table, VDD, PERIOD), starts[1:9]) == codes


def test_code_errors_worst_in_both_orders():
    assert measure.code_errors([10, 23], [12, 20]) == (3.0, 0.5)
    assert measure.code_errors([23, 10], [20, 12]) == (3.0, 0.5)
    assert measure.code_errors([9, 20], [12, 20])[0] == 3.0


def test_code_errors_count_mismatch_fails():
    with pytest.raises(MeasureError):
        measure.code_errors([1, 2], [1, 2, 3])


# ------------------------------------------------------------------------------
# Charge and energy
# ------------------------------------------------------------------------------

def test_integrate_known_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.integrate(time, 2 * time, 0.25, 0.75) == pytest.approx(0.5)


def test_source_charge_sign():
    time = np.linspace(0, 1e-6, 101)
    table = {"time": time, "i(vref_src)": np.full_like(time, -2e-6)}
    assert measure.source_charge(table, "i(vref_src)", 0, 1e-6) == pytest.approx(2e-12)


def test_source_delivered_leaves_out_returned_charge():
    time = np.linspace(0, 2e-9, 201)
    current = np.where(time < 1e-9, +4e-6, -1e-6)
    table = {"time": time, "i(vref_src)": current}
    assert measure.source_charge(table, "i(vref_src)", 0, 2e-9) == pytest.approx(-3e-15, rel=0.02)
    assert measure.source_delivered(table, "i(vref_src)", 0, 2e-9) == pytest.approx(1e-15, rel=0.02)


def test_convert_energy_current_and_sample_charge():
    codes = list(measure.LEVEL_CODES)
    table = conversion_table(codes, vref_current=-1e-6, sample_current=-5e-6)
    figures = post.convert_figures(table, VDD, VREF, FCLK)
    # 1 uA for the 10 bit periods (1 pC), and 5 uA for 10 ns as sampling restarts
    assert figures["vref_energy_pj"] == pytest.approx(VREF * (1.0 + 0.05), rel=1e-3)
    assert figures["vref_sample_fc"] == pytest.approx(50.0, rel=0.1)
    assert figures["vref_sample_delivered_fc"] == pytest.approx(50.0, rel=0.1)
    assert figures["vdd_current_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vcm_current_ua"] == pytest.approx(3.0, rel=1e-2)
    assert figures["vdd_charge_pc"] == pytest.approx(20e-6 * CONVERSION * 1e12, rel=1e-3)
    # 2 uA and -1 uA for one 100 ns period: 200 fC and 100 fC in magnitude
    assert figures["input_p_charge_fc"] == pytest.approx(200.0, rel=1e-2)
    assert figures["input_n_charge_fc"] == pytest.approx(100.0, rel=1e-2)
    assert figures["max_error_lsb"] == 0
    assert figures["code_0571"] == 571


def test_convert_sample_charge_sign_is_kept():
    table = conversion_table(list(measure.LEVEL_CODES), sample_current=+5e-6)
    figures = post.convert_figures(table, VDD, VREF, FCLK)
    assert figures["vref_sample_fc"] == pytest.approx(-50.0, rel=0.1)
    # the window opens a quarter step inside the bit periods, which adds 0.06 fC
    assert figures["vref_sample_delivered_fc"] == pytest.approx(0.0, abs=0.1)


def test_convert_catches_a_wrong_code():
    codes = list(measure.LEVEL_CODES)
    codes[3] += 3
    figures = post.convert_figures(conversion_table(codes), VDD, VREF, FCLK)
    assert figures["max_error_lsb"] == 3
    assert figures["mean_error_lsb"] == pytest.approx(3 / 8)


def test_ripple_spread():
    table = conversion_table([512, 511, 513, 512, 512, 514, 512, 512])
    assert post.ripple_figures(table, VDD, VREF, FCLK)["spread_lsb"] == 3


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

def test_worst_magnitude_both_orders():
    assert measure.worst_magnitude([1.0, -3.0]) == -3.0
    assert measure.worst_magnitude([-3.0, 1.0]) == -3.0
    assert measure.worst_magnitude([3.0, -1.0]) == 3.0


def test_farthest_from_both_orders():
    assert measure.farthest_from([0.9, 1.3], 1.0) == 1.3
    assert measure.farthest_from([1.3, 0.9], 1.0) == 1.3
    assert measure.farthest_from([-1.0, 1.0], 1.0) == -1.0


# ------------------------------------------------------------------------------
# dac_steps
# ------------------------------------------------------------------------------

def dac_table(lsb_volts=2.344e-3, scale=None, lsb_signs=(-1, +1), tau=None):
    scale = scale or {}
    start = 6 * PERIOD
    time = np.arange(0, start + 12 * PERIOD, STEP)
    steps = []
    for direction, group in zip(post.STEP_DIRECTIONS, reversed(range(8))):
        steps.append(direction * 2 ** (group + 1) * lsb_volts * scale.get(group, 1.0))
    steps += [sign * lsb_volts for sign in lsb_signs]
    difference = np.zeros_like(time)
    for number, step in enumerate(steps, start=1):
        edge = start + number * PERIOD + 2e-9
        if tau is None:
            difference += np.where(time >= edge, step, 0.0)
        else:
            difference += np.where(time >= edge, step * (1 - np.exp(-(time - edge) / tau)), 0.0)
    return {"time": time,
            "v(sample)": np.where(time < start, VDD, 0.0),
            "v(xadc.top_p)": 0.6 + difference / 2,
            "v(xadc.top_n)": 0.6 - difference / 2}


def test_dac_steps_ideal():
    figures = post.dac_step_figures(dac_table(), VDD, FCLK)
    assert abs(figures["weight_error_pct"]) < 1e-6
    assert figures["lsb_step_lsb"] == pytest.approx(1.0)
    assert figures["measured_lsb_mv"] == pytest.approx(2.344)


def test_dac_steps_settling_at_the_latch_edge():
    assert post.dac_step_figures(dac_table(), VDD, FCLK)["settling_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    # group 7's 256 LSB step, 47 ns of a 10 ns time constant before the latch edge
    tau = 10e-9
    figures = post.dac_step_figures(dac_table(tau=tau), VDD, FCLK)
    expected = 256 * (np.exp(-47e-9 / tau) - np.exp(-93e-9 / tau))
    assert figures["settling_error_lsb"] == pytest.approx(expected, rel=0.05)


def test_dac_steps_group_error():
    figures = post.dac_step_figures(dac_table(scale={5: 1.05}), VDD, FCLK)
    # a 5 % heavier group 5 also raises the measured LSB by 64 * 5 % / 512
    assert figures["group5_error_pct"] == pytest.approx((1.05 / (1 + 0.05 * 64 / 512) - 1) * 100)
    assert figures["weight_error_pct"] == figures["group5_error_pct"]


def test_dac_steps_lsb_down_stepping_up_fails():
    figures = post.dac_step_figures(dac_table(lsb_signs=(-1, -1)), VDD, FCLK)
    assert figures["lsb_step_n_lsb"] == pytest.approx(-1.0, abs=0.01)
    assert figures["lsb_step_lsb"] == pytest.approx(-1.0, abs=0.01)


def test_dac_steps_dead_group0():
    figures = post.dac_step_figures(dac_table(scale={0: 0.0}), VDD, FCLK)
    assert figures["group0_error_pct"] == pytest.approx(-100.0, abs=1.0)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.dat")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(sample)\n0 1.8\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1.8\n1e-9 1.8\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(sample) v(valid)\n0 1.8 0\n1e-9 1.8\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_missing_vector_fails():
    table = conversion_table([24])
    del table["v(code3)"]
    with pytest.raises(MeasureError):
        measure.decode_codes(table, VDD, PERIOD)


def test_too_few_conversions_fail():
    with pytest.raises(MeasureError):
        post.convert_figures(conversion_table([24, 150]), VDD, VREF, FCLK)


def test_post_prints_no_figure_on_bad_input(tmp_path, monkeypatch, capsys):
    (tmp_path / "convert.dat").write_text("time v(sample)\n0 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    monkeypatch.setenv("SIGNOFF_FCLK", "1e7")
    assert post.main(["post", "convert"]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "nan" in captured.err


def test_post_round_trip_through_a_file(tmp_path, monkeypatch, capsys):
    table = conversion_table(list(measure.LEVEL_CODES))
    write_table(tmp_path / "convert.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    monkeypatch.setenv("SIGNOFF_FCLK", "1e7")
    assert post.main(["post", "convert"]) == 0
    assert "max_error_lsb = 0" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Committed netlists and decks
# ------------------------------------------------------------------------------

def test_array_netlist_is_the_generators_output(tmp_path):
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    target = tmp_path / "cdac_array.spice"
    subprocess.run([sys.executable, str(root / "circuit/cdac_array_gen.py"), str(target)], check=True)
    assert target.read_text() == (root / "circuit/cdac_array.spice").read_text()


def test_convert_deck_levels_are_the_scored_codes():
    import re
    from pathlib import Path
    deck = (Path(__file__).resolve().parents[1] / "bench/convert.sp").read_text()
    found = [int(code) for code in re.findall(r"\bvd[1-8]=\{\((\d+)-511\.5\)\*lsb\}", deck)]
    assert tuple(found) == measure.LEVEL_CODES
