# ==============================================================================
# test_sine.py    known answers for the sine benches' measurements
# ==============================================================================

import json

import numpy as np
import pytest

from cercapsar import measure
from cercapsar.measure import MeasureError
from model import blocks, sar, sine
from model.sar import ModelError

VDD = 1.8
VREF = 1.2
FCLK = 10e6
PERIOD = 1 / FCLK
LSB = 2 * VREF / 1024
STEP = 0.5e-9
SAMPLE_LATE = 3e-9
OPENING = 0.25e-9
EDGE = 1e-9


# ------------------------------------------------------------------------------
# Model with a known lag
# ------------------------------------------------------------------------------
# Each side follows the source exactly LAG late, so that the model's
# sampling delay is known without its sampling network.

LAG = 2e-9


def parameters(**changes):
    values = dict(unit_f=9.25e-15, mismatch=0.0, comparator_noise_v=0.0, comparator_offset_v=0.0,
                  temperature_c=27.0, open_delay_s=OPENING)
    values.update(changes)
    return sar.Parameters(**values)


def lagging_inputs(parameters, source_vd, instants):
    vd = source_vd(np.asarray(instants) - LAG)
    return parameters.vcm + vd / 2, parameters.vcm - vd / 2


@pytest.fixture
def lagging(monkeypatch):
    monkeypatch.setattr(sar, "tracked_inputs", lagging_inputs)


# ------------------------------------------------------------------------------
# Synthetic transistor run
# ------------------------------------------------------------------------------

def edges(high_from, low_from, time):
    """A signal high from each high_from to the next low_from, edges of EDGE centred on them."""
    points = [(time[0], 0.0)]
    for rise, fall in zip(high_from, low_from):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    points.append((time[-1], 0.0))
    points = sorted(point for point in points if time[0] <= point[0] <= time[-1])
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def sine_table(codes, source, lag=LAG, opening=OPENING):
    """A warm-up conversion, then one conversion for each code.

    sample falls SAMPLE_LATE after each nominal clock edge, the top switch
    opens opening later, and the tracked charge follows the source lag late.
    The code of conversion m shows with valid in period 0 of conversion m + 1.
    """
    count = len(codes)
    time = np.arange(0, (count + 1) * 16 * PERIOD + 3 * PERIOD, STEP)
    conversions = np.arange(count + 2)
    falls = (16 * conversions + 6) * PERIOD + SAMPLE_LATE
    rises = 16 * conversions * PERIOD + SAMPLE_LATE
    table = {"time": time}
    table["v(sample)"] = edges(np.concatenate(([-1.0], rises[1:])), falls, time)
    table["v(xadc.smp_top)"] = edges(np.concatenate(([-1.0], rises[1:])), falls + opening, time)
    table["v(valid)"] = edges(rises[1:], rises[1:] + PERIOD, time)
    shown = np.zeros(time.shape, dtype=np.int64)
    for index, code in enumerate([measure.START_CODE] + list(codes)):
        shown[(time >= rises[index + 1]) & (time < rises[index + 1] + PERIOD)] = code
    for bit in range(measure.BITS):
        table[f"v(code{bit})"] = np.where((shown >> bit) & 1, VDD, 0.0)
    table["v(track)"] = source(time - lag)
    table["i(vdd_src)"] = np.full_like(time, -20e-6)
    table["i(vref_src)"] = np.full_like(time, -2e-6)
    table["i(vcm_src)"] = np.where(np.mod(time, 2 * PERIOD) < PERIOD, 3e-6, -3e-6)
    return table


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*table.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def short_run():
    """The short sine, its synthetic transistor run and what is read from it."""
    frequency, nominal, phase, source = short_source()
    table = sine_table(CODES, source)
    starts, codes, instants, sampled = sine.transistor_samples(table, VDD, FCLK, len(CODES))
    transistor = {"codes": codes, "instants": instants, "sampled": sampled}
    return frequency, nominal, phase, source, starts, instants, transistor


def short_source():
    frequency = sine.SHORT_CYCLES / sine.SHORT_CONVERSIONS * FCLK / 16
    nominal = sine.nominal_instants(sine.SHORT_CONVERSIONS, FCLK)
    phase = sine.start_phase(frequency, nominal)
    return frequency, nominal, phase, sine.source_sine(sine.AMPLITUDE_V, frequency, phase)


# ------------------------------------------------------------------------------
# Source and deck
# ------------------------------------------------------------------------------

def test_nominal_instants_are_the_edges_that_end_sampling():
    assert sine.nominal_instants(3, FCLK) == pytest.approx([2.2e-6, 3.8e-6, 5.4e-6], abs=1e-15)


def test_short_sine_rises_through_zero_at_the_first_nominal_instant():
    frequency, nominal, _, source = short_source()
    assert frequency == pytest.approx(273437.5)
    assert source(nominal[0]) == pytest.approx(0.0, abs=1e-9)
    assert source(nominal[0] + 1e-9) > 0
    values = source(nominal)
    phases = np.round(np.mod(2 * np.pi * frequency * (nominal - nominal[0]), 2 * np.pi) / (np.pi / 8))
    assert len(set(phases)) == 8 and np.max(np.abs(values)) == pytest.approx(sine.AMPLITUDE_V)


def test_deck_takes_the_sine_values():
    text = sine.with_values(sine.DECK.read_text(), {"fin": 283203.125, "phase_deg": -12.5,
                                                    "conversions": 64, "amplitude": 1.19})
    assert ".param amplitude=1.19 conversions=64" in text
    assert "fin=283203.125 phase_deg=-12.5" in text


def test_deck_without_a_value_fails():
    with pytest.raises(ModelError, match="cycles"):
        sine.with_values("title\n.param fin=1\n.end\n", {"fin": 2.0, "cycles": 3.0})


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def test_fit_returns_a_known_delay():
    frequency, nominal, phase, source = short_source()
    values = 0.93 * source(nominal + 3.7e-9) + 0.02
    assert sine.fitted_delay(nominal, values, frequency, phase) == pytest.approx(3.7e-9, abs=1e-15)


def test_fit_moves_by_exactly_the_instants_move():
    frequency, nominal, phase, source = short_source()
    early = sine.fitted_delay(nominal, source(nominal - 2.0e-9), frequency, phase)
    late = sine.fitted_delay(nominal, source(nominal - 1.0e-9), frequency, phase)
    assert early == pytest.approx(-2.0e-9, abs=1e-15)
    assert late - early == pytest.approx(1.0e-9, abs=1e-15)


def test_fit_on_a_coherent_record():
    frequency = 29 / 64 * FCLK / 16
    nominal = sine.nominal_instants(64, FCLK)
    phase = sine.start_phase(frequency, nominal)
    values = sine.source_sine(0.5, frequency, phase)(nominal + 11e-9)
    assert sine.fitted_delay(nominal, values, frequency, phase) == pytest.approx(11e-9, abs=1e-15)


@pytest.mark.parametrize("values", [np.zeros(8), np.full(8, np.nan), np.ones(2)])
def test_fit_without_a_sine_fails(values):
    frequency, nominal, phase, _ = short_source()
    with pytest.raises(MeasureError):
        sine.fitted_delay(nominal[:values.size], values, frequency, phase)


def test_ideal_quantiser_at_known_points():
    vd = np.array([0.0, -1e-9, 1.5 * LSB, -LSB, -VREF, VREF - 1e-9, VREF, -2.0, 2.0, 100.2 * LSB])
    assert list(sine.ideal_codes(vd, VREF)) == [512, 511, 513, 511, 0, 1023, 1023, 0, 1023, 612]


def test_worst_gap_in_both_orders():
    assert sine.code_gaps([100, 200, 300], [101, 197, 300]) == (3.0, pytest.approx(2 / 3))
    assert sine.code_gaps([101, 197, 300], [100, 200, 300]) == (3.0, pytest.approx(-2 / 3))
    assert sine.code_gaps([300, 200, 100], [300, 201, 104]) == (4.0, pytest.approx(-5 / 3))
    assert sine.code_gaps([300, 201, 104], [300, 200, 100]) == (4.0, pytest.approx(5 / 3))


def test_gaps_of_unequal_records_fail():
    with pytest.raises(MeasureError):
        sine.code_gaps([1, 2, 3], [1, 2])


def planted_record(samples=64, cycles=29, amplitude=400.0, hd2=2.0, hd3=1.0):
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    return 512 + amplitude * np.sin(angle) + hd2 * np.sin(2 * angle + 1.0) + hd3 * np.cos(3 * angle)


def test_spectrum_of_planted_harmonics():
    figures = sine.spectrum_figures(planted_record(), 29)
    assert figures["hd2_lsb"] == pytest.approx(2.0, rel=1e-9)
    assert figures["hd3_lsb"] == pytest.approx(1.0, rel=1e-9)
    assert figures["harmonics_lsb"] == pytest.approx(3.0, rel=1e-9)
    assert figures["hd2_dbc"] == pytest.approx(20 * np.log10(2 / 400), abs=1e-9)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(1 / 400), abs=1e-9)
    assert figures["sfdr_db"] == pytest.approx(20 * np.log10(400 / 2), abs=1e-9)
    assert figures["sndr_db"] == pytest.approx(10 * np.log10(400 ** 2 / (2 ** 2 + 1 ** 2)), abs=1e-9)


def test_spectrum_counts_harmonics_4_and_5_and_the_nyquist_bin():
    samples, cycles = 64, 29
    index = np.arange(samples)
    angle = 2 * np.pi * cycles * index / samples
    codes = 512 + 400 * np.sin(angle) + 0.5 * np.sin(4 * angle) + 0.25 * np.sin(5 * angle) + 3.0 * (-1.0) ** index
    figures = sine.spectrum_figures(codes, cycles)
    assert figures["harmonics_lsb"] == pytest.approx(0.75, rel=1e-9)
    assert figures["hd2_lsb"] == pytest.approx(0.0, abs=1e-9)
    # a Nyquist tone of amplitude 3 holds 9 of power, a sine of 400 holds 80000
    assert figures["sndr_db"] == pytest.approx(10 * np.log10(80000 / (9 + 0.125 + 0.03125)), abs=1e-9)
    assert figures["sfdr_db"] == pytest.approx(10 * np.log10(80000 / 9), abs=1e-9)


def test_spectrum_of_a_quantised_sine_is_near_the_textbook_value():
    samples, cycles = 64, 29
    vd = sine.AMPLITUDE_V * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.3)
    figures = sine.spectrum_figures(sine.ideal_codes(vd, VREF), cycles)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 + 20 * np.log10(sine.AMPLITUDE_V / VREF), abs=1.5)


def test_empty_even_harmonics_read_at_the_floor():
    samples, cycles = 64, 29
    vd = sine.AMPLITUDE_V * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.3)
    figures = sine.spectrum_figures(sine.ideal_codes(vd, VREF), cycles)
    assert figures["hd2_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["hd2_dbc"] == pytest.approx(-180.0, abs=1e-6)
    assert -120 < figures["hd3_dbc"] < -60


@pytest.mark.parametrize("cycles", [28, 3.5, 32, 0])
def test_spectrum_of_an_incoherent_record_fails(cycles):
    with pytest.raises(MeasureError):
        sine.spectrum_figures(planted_record(), cycles)


def test_spectrum_with_folded_harmonics_on_one_bin_fails():
    # 3 cycles in 8: harmonics 3 and 5 both land in bin 1
    with pytest.raises(MeasureError, match="share a bin"):
        sine.record_bins(8, 3)


def test_spectrum_without_noise_fails():
    angle = 2 * np.pi * 29 * np.arange(64) / 64
    with pytest.raises(MeasureError):
        sine.spectrum_figures(400 * np.sin(angle), 29)


def test_aims_held_at_each_corner():
    figures = {"sndr_gap_db": -1.5, "sampling_delay_gap_ns": 0.5, "transistor_harmonics_lsb": 0.2,
               "ideal_sndr_gap_db": 3.0, "delayed_sndr_gap_db": 0.4}
    typical = sine.evaluate_aims(figures, "tt", 5000.0)
    assert [(aim[0], aim[3], aim[4]) for aim in typical] == [("model_sndr", 1.0, False),
                                                            ("model_instant", 0.3, False)]
    slow = sine.evaluate_aims(figures, "ss", 5000.0)
    assert [(aim[0], aim[3], aim[4]) for aim in slow] == [("model_sndr", 1.0, False), ("model_instant", 1.0, True),
                                                         ("harmonics", 0.25, True), ("ideal_sndr", 1.0, True)]
    assert [aim[0] for aim in sine.evaluate_aims(figures, "ss", 1000.0)] == ["model_sndr", "model_instant"]
    figures["sndr_gap_db"] = 0.9
    assert sine.evaluate_aims(figures, "tt", 5000.0)[0][4]


def test_aim_without_its_figure_fails():
    with pytest.raises(MeasureError, match="sndr_gap_db"):
        sine.evaluate_aims({"sampling_delay_gap_ns": 0.1}, "tt", 5000.0)


# ------------------------------------------------------------------------------
# Transistor run and comparison
# ------------------------------------------------------------------------------

CODES = [512, 700, 900, 880, 620, 300, 130, 330]


def test_transistor_samples_of_a_synthetic_run(tmp_path):
    _, nominal, _, source = short_source()
    write_table(tmp_path / "sine.dat", sine_table(CODES, source))
    table = measure.read_table(tmp_path / "sine.dat")
    starts, codes, instants, sampled = sine.transistor_samples(table, VDD, FCLK, len(CODES))
    assert list(codes) == CODES
    assert starts == pytest.approx(nominal + SAMPLE_LATE, abs=1e-12)
    assert instants - starts == pytest.approx(np.full(8, OPENING), abs=1e-12)
    assert sampled == pytest.approx(source(instants - LAG), abs=1e-6)
    sine.check_nominal(starts, nominal, FCLK)
    with pytest.raises(MeasureError):
        sine.check_nominal(starts + PERIOD, nominal, FCLK)


def test_supply_currents_of_a_synthetic_run():
    _, _, _, source = short_source()
    table = sine_table(CODES, source)
    starts, _, _, _ = sine.transistor_samples(table, VDD, FCLK, len(CODES))
    currents = sine.supply_currents(table, starts)
    assert currents["vdd_current_ua"] == pytest.approx(20.0, rel=1e-9)
    assert currents["vref_current_ua"] == pytest.approx(2.0, rel=1e-9)
    assert currents["supply_current_ua"] == pytest.approx(25.0, rel=1e-3)


@pytest.mark.parametrize("name", ["v(track)", "v(xadc.smp_top)", "v(code3)"])
def test_missing_column_fails(name):
    _, _, _, source = short_source()
    table = sine_table(CODES, source)
    del table[name]
    with pytest.raises(MeasureError, match="missing"):
        sine.transistor_samples(table, VDD, FCLK, len(CODES))


def test_top_switch_that_never_opens_fails():
    _, _, _, source = short_source()
    table = sine_table(CODES, source)
    table["v(xadc.smp_top)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="top switch"):
        sine.transistor_samples(table, VDD, FCLK, len(CODES))


def test_too_few_conversions_fail():
    _, _, _, source = short_source()
    with pytest.raises(MeasureError, match="conversions started"):
        sine.transistor_samples(sine_table(CODES[:5], source), VDD, FCLK, len(CODES))


@pytest.mark.parametrize("text", ["", "time v(sample)\n", "time v(sample)\n1e-9 0.1 0.2\n",
                                  "time v(sample)\n0 fast\n", "<html>not a table</html>\n"])
def test_empty_or_garbled_table_fails(tmp_path, text):
    (tmp_path / "sine.dat").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "sine.dat")


def test_model_on_the_same_instants(lagging):
    frequency, nominal, phase, source, starts, instants, transistor = short_run()
    figures, rows = sine.compare(parameters(), source, frequency, phase, nominal, starts, transistor)

    # the stand-in lags as the synthetic run does, so both sample the source
    # at SAMPLE_LATE + OPENING - LAG
    expected = (SAMPLE_LATE + OPENING - LAG) * 1e9
    assert figures["transistor_delay_ns"] == pytest.approx(expected, abs=1e-5)
    assert figures["model_delay_ns"] == pytest.approx(expected, abs=1e-9)
    assert figures["ideal_delay_ns"] == pytest.approx((SAMPLE_LATE + OPENING) * 1e9, abs=1e-9)
    assert figures["sampling_delay_gap_ns"] == pytest.approx(0.0, abs=1e-5)
    assert figures["transistor_opening_ns"] == pytest.approx(OPENING * 1e9, abs=1e-6)

    model_vd = source(starts + OPENING - LAG)
    assert list(rows["model_code"]) == list(sine.ideal_codes(model_vd, VREF))
    gaps = np.array(rows["model_code"]) - np.array(CODES)
    assert figures["worst_gap_lsb"] == np.max(np.abs(gaps))
    assert figures["mean_gap_lsb"] == pytest.approx(np.mean(gaps))
    assert list(rows["ideal_code"]) == list(sine.ideal_codes(source(instants), VREF))
    # the delayed quantiser samples the source where the run's fitted delay puts it
    assert list(rows["delayed_code"]) == list(sine.ideal_codes(source(nominal + SAMPLE_LATE + OPENING - LAG), VREF))


def test_model_instant_moved_by_1_ns_shows_as_a_1_ns_gap(lagging):
    frequency, nominal, phase, source, starts, instants, transistor = short_run()
    base, _ = sine.compare(parameters(), source, frequency, phase, nominal, starts, transistor)
    moved, _ = sine.compare(parameters(open_delay_s=OPENING + 1e-9), source, frequency, phase, nominal,
                            starts, transistor)
    assert moved["sampling_delay_gap_ns"] - base["sampling_delay_gap_ns"] == pytest.approx(1.0, abs=1e-6)
    assert moved["sampling_delay_gap_ns"] == pytest.approx(1.0, abs=1e-5)
    assert moved["transistor_delay_ns"] == base["transistor_delay_ns"]


def test_model_without_a_network_samples_the_source_itself():
    frequency, nominal, phase, source, starts, instants, transistor = short_run()
    figures, rows = sine.compare(parameters(), source, frequency, phase, nominal, starts, transistor)
    assert figures["model_delay_ns"] == pytest.approx((SAMPLE_LATE + OPENING) * 1e9, abs=1e-9)
    assert figures["sampling_delay_gap_ns"] == pytest.approx(LAG * 1e9, abs=1e-5)
    assert list(rows["model_code"]) == list(rows["ideal_code"])


def test_record_figures_of_three_records():
    record = planted_record()
    rows = {"transistor_code": record, "model_code": planted_record(hd2=4.0),
            "ideal_code": planted_record(hd2=0.5, hd3=0.5), "delayed_code": planted_record(hd3=1.0)}
    figures = sine.record_figures(rows, 29)
    assert figures["model_hd2_lsb"] == pytest.approx(4.0, rel=1e-9)
    assert figures["sndr_gap_db"] == pytest.approx(figures["model_sndr_db"] - figures["transistor_sndr_db"])
    assert figures["sndr_gap_db"] < 0
    assert figures["ideal_sndr_gap_db"] == pytest.approx(10 * np.log10(0.5 / 5), abs=1e-9)
    assert figures["delayed_hd3_lsb"] == pytest.approx(1.0, rel=1e-9)
    assert figures["delayed_sndr_gap_db"] == pytest.approx(figures["transistor_sndr_db"] - figures["delayed_sndr_db"])


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def command_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in (("DIR", tmp_path), ("HEADER", header), ("NETLIST", netlist), ("VDD", 1.8),
                        ("FCLK", 1e7), ("RIN", 5000), ("PROCESS", "tt"), ("CORNER", "tt_1v80_27c")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(sine.agreement, "local_includes", lambda deck, folder: deck)
    monkeypatch.setattr(blocks, "start", lambda deck, folder, name: None)
    monkeypatch.setattr(blocks, "start_blocks", lambda folder, header, netlist: [("unit_nominal", "deck")])
    monkeypatch.setattr(blocks, "simulate", lambda deck, folder, name: {})
    monkeypatch.setattr(blocks, "parameters_from_runs", lambda *arguments: parameters())


def test_failed_simulation_prints_no_figure(tmp_path, monkeypatch, capsys):
    command_environment(tmp_path, monkeypatch)

    def failed(started, name):
        raise ModelError(f"{name}: ngspice exited with 1")
    monkeypatch.setattr(blocks, "finish", failed)
    assert sine.main(["sine", "short"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ngspice exited" in captured.err


def test_garbled_run_prints_no_figure(tmp_path, monkeypatch, capsys, lagging):
    command_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(blocks, "finish", lambda started, name: {})
    (tmp_path / "sine.dat").write_text("time v(sample)\n0 0.1\n1e-9 garbled\n")
    assert sine.main(["sine", "short"]) == 1
    assert capsys.readouterr().out == ""


def test_short_command_on_a_synthetic_run(tmp_path, monkeypatch, capsys, lagging):
    command_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(blocks, "finish", lambda started, name: {})
    _, _, _, source = short_source()
    write_table(tmp_path / "sine.dat", sine_table(CODES, source))
    assert sine.main(["sine", "short"]) == 0
    printed = blocks.figures(capsys.readouterr().out, "sine")
    assert printed["transistor_code_3"] == CODES[2]
    assert printed["sampling_delay_gap_ns"] == pytest.approx(0.0, abs=1e-4)
    assert "worst_gap_lsb" in printed and "mean_gap_lsb" in printed
    assert (tmp_path / sine.CODES_FILE).read_text().count("\n") == len(CODES) + 1


def test_record_command_on_a_synthetic_run(tmp_path, monkeypatch, capsys, lagging):
    command_environment(tmp_path, monkeypatch)
    monkeypatch.setattr(blocks, "finish", lambda started, name: {})
    frequency = 7 / 16 * FCLK / 16
    nominal = sine.nominal_instants(16, FCLK)
    source = sine.source_sine(sine.AMPLITUDE_V, frequency, sine.start_phase(frequency, nominal))
    codes = sine.ideal_codes(source(nominal + SAMPLE_LATE + OPENING - LAG), VREF)
    write_table(tmp_path / "sine.dat", sine_table(codes, source))
    assert sine.main(["sine", "record", "--conversions", "16", "--cycles", "7"]) == 0
    output = capsys.readouterr().out
    printed = blocks.figures(output, "sine")
    assert printed["worst_gap_lsb"] == 0
    assert printed["sndr_gap_db"] == pytest.approx(0.0, abs=1e-9)
    assert printed["aim_model_sndr_pass"] == 1 and printed["aim_model_instant_pass"] == 1
    assert "aim_harmonics_pass" not in printed
    record = json.loads((tmp_path / sine.RECORD_FILE).read_text())
    assert record["conversions"] == 16 and record["process"] == "tt"
    assert [aim["name"] for aim in record["aims"]] == ["model_sndr", "model_instant"]


def test_record_command_rejects_an_incoherent_record(tmp_path, monkeypatch, capsys):
    command_environment(tmp_path, monkeypatch)
    assert sine.main(["sine", "record", "--conversions", "16", "--cycles", "6"]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def write_record(folder, corner, value):
    run = folder / "spec" / "sine_record" / corner
    run.mkdir(parents=True)
    figures = {field: value for field, _, _ in sine.SUMMARY_FIELDS}
    record = {"corner": corner, "process": corner[:2], "rin_ohm": 5000.0, "conversions": 64, "cycles": 29,
              "frequency_hz": 283203.125, "figures": figures,
              "aims": [{"name": "model_sndr", "figure": "sndr_gap_db", "value": value, "limit": 1.0,
                        "passed": abs(value) <= 1.0}]}
    (run / sine.RECORD_FILE).write_text(json.dumps(record))


def test_summary_of_the_runs(tmp_path, capsys):
    write_record(tmp_path / "rin_5k", "tt_1v80_27c", 0.5)
    write_record(tmp_path / "rin_5k", "ss_1v62_m20c", 1.5)
    assert sine.summary(tmp_path) == 0
    text = (tmp_path / sine.SUMMARY_FILE).read_text()
    assert "| rin_5k/tt_1v80_27c | model_sndr | sndr_gap_db | 0.5 | 1 | pass |" in text
    assert "| rin_5k/ss_1v62_m20c | model_sndr | sndr_gap_db | 1.5 | 1 | fail |" in text


def test_summary_with_a_run_that_failed(tmp_path, capsys):
    write_record(tmp_path / "rin_5k", "tt_1v80_27c", 0.5)
    (tmp_path / "rin_1k" / "spec" / "sine_record" / "ss_1v62_m20c").mkdir(parents=True)
    assert sine.summary(tmp_path) == 1
    assert "no result" in (tmp_path / sine.SUMMARY_FILE).read_text()


def test_summary_without_runs_fails(tmp_path, capsys):
    assert sine.summary(tmp_path) == 1

