# ==============================================================================
# test_sampling.py    known answers for the tracked sampling network
# ==============================================================================

import math

import numpy as np
import pytest

from model import bench, blocks, linearity, sar
from model.sar import ModelError

UNIT       = 9.25e-15
VCM        = 0.6
CAP        = 3e-12
SOURCE_OHM = 5000.0
PATH_OHM   = 200.0
FREQUENCY  = 312.5e3
OMEGA      = 2 * np.pi * FREQUENCY
AMPLITUDE  = 1.2

# one period in 64 coherent instants
SAMPLES  = 64
INSTANTS = 10e-6 + np.arange(SAMPLES) / (SAMPLES * FREQUENCY)


def parameters(**changes):
    values = dict(unit_f=UNIT, mismatch=0.0, comparator_noise_v=0.0, comparator_offset_v=0.0,
                  temperature_c=27.0, source_ohm=SOURCE_OHM,
                  network_level_v=(0.0, 1.2), network_ohm=(PATH_OHM, PATH_OHM), network_cap_f=(CAP, CAP))
    values.update(changes)
    return sar.Parameters(**values)


def sine(time):
    return AMPLITUDE * np.sin(OMEGA * np.asarray(time))


# ------------------------------------------------------------------------------
# Linear network
# ------------------------------------------------------------------------------

def test_linear_network_gives_the_rc_lag_and_loss():
    tau = (SOURCE_OHM + PATH_OHM) * CAP
    phase = math.atan(OMEGA * tau)
    gain = 1 / math.sqrt(1 + (OMEGA * tau) ** 2)
    vinp, vinn = sar.tracked_inputs(parameters(), sine, INSTANTS)
    expected = AMPLITUDE / 2 * gain * np.sin(OMEGA * INSTANTS - phase)
    assert vinp - VCM == pytest.approx(expected, abs=1e-7)
    assert vinn - VCM == pytest.approx(-expected, abs=1e-7)
    delay = linearity.delay_s(vinp - vinn, sine(INSTANTS), 1, FREQUENCY)
    assert delay == pytest.approx(phase / OMEGA, abs=1e-12)


def test_held_level_is_the_source_itself():
    vd = np.array([-1.1, -0.3, 0.0, 0.45, 1.19])
    vinp, vinn = sar.tracked_inputs(parameters(), lambda time: np.broadcast_to(vd, np.shape(time)),
                                    np.full(vd.size, 2e-6))
    assert vinp == pytest.approx(VCM + vd / 2, abs=1e-12)
    assert vinn == pytest.approx(VCM - vd / 2, abs=1e-12)
    assert sar.sampled_inputs(parameters(), vd)[0] == pytest.approx(VCM + vd / 2, abs=0)


def test_no_network_samples_the_source_at_the_instant():
    bare = parameters(network_level_v=(), network_ohm=(), network_cap_f=())
    vinp, vinn = sar.tracked_inputs(bare, sine, INSTANTS)
    assert vinp - vinn == pytest.approx(sine(INSTANTS), abs=1e-12)


def test_cut_off_path_stays_stable(monkeypatch):
    # 0.3 to 160 kohm with no source resistance, as with one device of the gate off
    stiff = parameters(source_ohm=0.0, network_level_v=(0.0, 0.6, 1.2), network_ohm=(300.0, 300.0, 160e3),
                       network_cap_f=(CAP, CAP, CAP))
    vd = np.array([-1.1, 0.0, 1.1])
    vinp, vinn = sar.tracked_inputs(stiff, lambda time: np.broadcast_to(vd, np.shape(time)), np.zeros(3))
    assert vinp == pytest.approx(VCM + vd / 2, abs=1e-9)
    vinp, vinn = sar.tracked_inputs(stiff, sine, INSTANTS)
    assert np.all(np.abs(vinp - VCM) <= AMPLITUDE / 2)
    monkeypatch.setattr(sar, "TRACK_STEPS", 40000)
    fine_p, fine_n = sar.tracked_inputs(stiff, sine, INSTANTS)
    assert vinp == pytest.approx(fine_p, abs=1e-5)
    assert vinn == pytest.approx(fine_n, abs=1e-5)


@pytest.mark.parametrize("path_ohm, window", [(200.0, 12 * (SOURCE_OHM + 200.0) * CAP), (1e6, 600e-9)])
def test_tracking_takes_no_more_than_the_sample_phase(path_ohm, window):
    # the first call to the source holds the whole grid of the track phase
    calls = []

    def recorded(time):
        calls.append(np.min(time))
        return sine(time)

    slow = parameters(network_ohm=(path_ohm, path_ohm))
    sar.tracked_inputs(slow, recorded, INSTANTS[:1])
    assert INSTANTS[0] - calls[0] == pytest.approx(window, rel=1e-9)


def test_path_resistance_adds_to_the_source():
    # the same time constant from the source or from the path
    split = parameters(source_ohm=2600.0, network_ohm=(2600.0, 2600.0))
    whole = parameters(source_ohm=5200.0, network_ohm=(0.0, 0.0))
    assert sar.tracked_inputs(split, sine, INSTANTS)[0] == pytest.approx(
        sar.tracked_inputs(whole, sine, INSTANTS)[0], abs=1e-9)


# ------------------------------------------------------------------------------
# Capacitance with a square-law charge
# ------------------------------------------------------------------------------
# For C(v) = C0 (1 + a x), x = v - Vcm, through R and a source s = B0 sin wt:
# tau (1 + a x) x' + x = s with tau = R C0. To first order
# x1 = B sin(theta), B = B0 / sqrt(1 + (w tau)^2), theta = wt - atan(w tau).
# The next order obeys tau x2' + x2 = -a tau x1 x1' = -(a tau w B^2 / 2) sin 2 theta,
# so x2 = -(a tau w B^2 / 2) / sqrt(1 + (2 w tau)^2) sin(2 theta - atan(2 w tau)).

def test_square_law_charge_gives_its_second_harmonic():
    slope = 0.2
    caps = (CAP * (1 - slope * VCM), CAP * (1 + slope * VCM))
    case = parameters(network_ohm=(0.0, 0.0), network_cap_f=caps)
    tau = SOURCE_OHM * CAP
    half = AMPLITUDE / 2
    first = half / math.sqrt(1 + (OMEGA * tau) ** 2)
    theta = OMEGA * INSTANTS - math.atan(OMEGA * tau)
    second = (-(slope * tau * OMEGA * first ** 2 / 2) / math.sqrt(1 + (2 * OMEGA * tau) ** 2)
              * np.sin(2 * theta - math.atan(2 * OMEGA * tau)))

    vinp, vinn = sar.tracked_inputs(case, sine, INSTANTS)
    found = linearity.tone(vinp, 1, 2)
    expected = linearity.tone(second, 1, 2)
    assert abs(found - expected) < 0.1 * abs(expected)

    # the N side's is the same, so the difference holds none
    assert abs(linearity.tone(vinn, 1, 2)) == pytest.approx(abs(expected), rel=0.1)
    assert abs(linearity.tone(vinp - vinn, 1, 2)) < 0.01 * abs(expected)


# ------------------------------------------------------------------------------
# Slowest time constant
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("caps", [(4e-12, 2e-12, 1e-12), (1e-12, 2e-12, 4e-12)])
def test_time_constant_is_the_slowest_in_either_order(caps):
    case = parameters(network_level_v=(0.0, 0.6, 1.2), network_ohm=(100.0, 100.0, 100.0), network_cap_f=caps)
    assert sar.time_constant(case) == pytest.approx((SOURCE_OHM + 100.0) * 4e-12)


# ------------------------------------------------------------------------------
# Curves that can't be used
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    (dict(network_cap_f=()), "network_cap_f"),
    (dict(network_ohm=()), "network_ohm"),
    (dict(network_level_v=(0.6,), network_ohm=(100.0,), network_cap_f=(CAP,)), "two or more"),
    (dict(network_cap_f=(CAP, CAP, CAP)), "length"),
    (dict(network_cap_f=(CAP, float("nan"))), "not finite"),
    (dict(network_ohm=(float("inf"), PATH_OHM)), "not finite"),
    (dict(network_level_v=(1.2, 0.0)), "rise"),
    (dict(network_cap_f=(CAP, 0.0)), "not positive"),
    (dict(network_ohm=(PATH_OHM, -1.0)), "negative"),
    (dict(open_delay_s=float("nan")), "open_delay_s"),
    (dict(open_delay_s=-1e-9), "open_delay_s"),
])
def test_garbled_network_fails(changes, message):
    with pytest.raises(ModelError, match=message):
        parameters(**changes)


def test_network_without_resistance_fails():
    with pytest.raises(ModelError, match="resistance"):
        sar.tracked_inputs(parameters(source_ohm=0.0, network_ohm=(0.0, 0.0)), sine, INSTANTS)


@pytest.mark.parametrize("source, message", [
    (lambda time: np.zeros(3), "shape"),
    (lambda time: np.full(np.shape(time), np.nan), "not finite"),
])
def test_garbled_source_fails(source, message):
    with pytest.raises(ModelError, match=message):
        sar.tracked_inputs(parameters(), source, INSTANTS)


def test_garbled_instants_fail():
    with pytest.raises(ModelError, match="instants"):
        sar.tracked_inputs(parameters(), sine, np.array([0.0, np.inf]))


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def write_network(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def test_network_curves_are_read_by_column(tmp_path):
    path = write_network(tmp_path / "network.dat", [(0.0, 3e-12, 250.0), (0.6, 3.2e-12, 240.0),
                                                    (1.2, 3.6e-12, 210.0)])
    levels, ohms, caps = blocks.read_network(path)
    assert levels == pytest.approx((0.0, 0.6, 1.2))
    assert ohms == pytest.approx((250.0, 240.0, 210.0))
    assert caps == pytest.approx((3e-12, 3.2e-12, 3.6e-12))


@pytest.mark.parametrize("rows, message", [
    ([(0.0, 3e-12, 250.0)], "1 rows"),
    ([(0.0, 3e-12), (1.2, 3e-12)], "2 columns"),
    ([(0.0, 3e-12, 250.0), (1.2, float("nan"), 250.0)], "not finite"),
    ([(0.0, 3e-12, 250.0), (1.2, -3e-12, 250.0)], "not positive"),
])
def test_garbled_network_curves_fail(tmp_path, rows, message):
    path = write_network(tmp_path / "network.dat", rows)
    with pytest.raises(ModelError, match=message):
        blocks.read_network(path)


def test_missing_network_curves_fail(tmp_path):
    with pytest.raises(ModelError, match="network"):
        blocks.read_network(tmp_path / "network.dat")


def block_results(delay_ns=None):
    units = {f"unit{unit}_ff": 9.25 for unit in range(blocks.DRAWN_UNITS)}
    drawn = {f"unit{unit}_ff": 9.25 * (1 + 0.002 * (-1) ** unit) for unit in range(blocks.DRAWN_UNITS)}
    results = {"unit_nominal": units, "unit_draws": drawn, "comparator_noise": {"noise_mv": 0.4},
               "comparator_offset": {"offset_mv": 0.1}, "sample_network": {}, "phases": {}}
    if delay_ns is not None:
        results["phases"]["top_open_delay_ns"] = delay_ns
    return results


def block_folder(tmp_path):
    netlist = tmp_path / "cells.spice"
    lines = [".subckt cdac_array top_p top_n p7 p6 p5 p4 p3 p2 p1 p0 pl n7 n6 n5 n4 n3 n2 n1 n0 nl vss"]
    lines += [f"x{plate}_{unit} {sar.own_top(plate)} {plate} sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
              for plate in sar.PLATES for unit in range(sar.IDEAL_UNITS[plate])]
    netlist.write_text("\n".join(lines + [".ends"]) + "\n")
    write_network(tmp_path / "network.dat", [(0.0, 3e-12, 250.0), (1.2, 3.6e-12, 210.0)])
    environment = {"SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.2", "SIGNOFF_VCM": "0.6", "SIGNOFF_RIN": "5000",
                   "SIGNOFF_FCLK": "10e6"}
    return netlist, environment


def test_block_runs_give_the_network_and_opening(tmp_path):
    netlist, environment = block_folder(tmp_path)
    found = blocks.parameters_from_runs(tmp_path, block_results(0.24), netlist, environment)
    assert found.open_delay_s == pytest.approx(0.24e-9)
    assert found.network_cap_f == pytest.approx((3e-12, 3.6e-12))
    assert found.network_ohm == pytest.approx((250.0, 210.0))
    assert found.source_ohm == 5000.0
    # six periods of the 10 MHz clock
    assert found.track_s == pytest.approx(600e-9)


def test_unprinted_opening_fails(tmp_path):
    netlist, environment = block_folder(tmp_path)
    with pytest.raises(ModelError, match="top_open_delay_ns was not printed"):
        blocks.parameters_from_runs(tmp_path, block_results(), netlist, environment)


def test_block_decks_hold_the_core_and_record_the_curves(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n")
    decks = dict(blocks.start_blocks(tmp_path, header, tmp_path / "cells.spice"))
    for name in ("sample_network", "phases"):
        assert "$ROOT" not in decks[name]
        assert ".subckt sar_adc" in decks[name]
    network = decks["sample_network"]
    assert network.index("wrdata network.dat cap path") < network.rindex(".endc")


def test_missing_include_fails():
    with pytest.raises(ModelError, match="absent.spice"):
        blocks.inline_includes("title\n.include $ROOT/circuit/absent.spice\n.end\n")


# ------------------------------------------------------------------------------
# Harmonics and delay of a record
# ------------------------------------------------------------------------------

def test_harmonics_are_found_where_they_fold():
    samples, cycles = 64, 29
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    record = np.sin(phase) + 0.01 * np.sin(2 * phase) + 0.003 * np.sin(3 * phase + 0.5)
    found = linearity.harmonics(record, cycles, (2, 3, 4))
    assert found[2] == pytest.approx(0.01, abs=1e-12)
    assert found[3] == pytest.approx(0.003, abs=1e-12)
    assert found[4] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("shift", [1e-9, -1e-9])
def test_delay_of_a_shifted_sine(shift):
    record = sine(INSTANTS - shift)
    assert linearity.delay_s(record, sine(INSTANTS), 1, FREQUENCY) == pytest.approx(shift, abs=1e-15)


def test_harmonic_on_nyquist_fails():
    with pytest.raises(ModelError, match="Nyquist"):
        linearity.tone(np.zeros(64), 16, 2)


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def test_bench_delay_is_the_rc_lag_less_the_opening():
    # a later opening takes a later value, so the record trails the source less
    case = parameters(open_delay_s=0.3e-9)
    results = bench.run_model(case, 10e6, draws=2)
    frequency = bench.SINE_CYCLES / bench.SINE_SAMPLES * bench.sine_rate(10e6)
    omega = 2 * np.pi * frequency
    lag = math.atan(omega * (SOURCE_OHM + PATH_OHM) * CAP) / omega
    assert results["sampling_delay"] == pytest.approx(lag - 0.3e-9, abs=1e-12)
    figures = bench.figures(case, results, 10e6)
    assert figures["open_delay_ns"] == pytest.approx(0.3)
    assert figures["sampling_delay_ns"] == pytest.approx((lag - 0.3e-9) * 1e9, abs=1e-3)
    assert figures["tracked_harmonics_lsb"] < 1e-3
