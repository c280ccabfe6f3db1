# ==============================================================================
# test_column_yield.py    known answers for the column yield
# ==============================================================================

import json
import math

import numpy as np
import pytest

from cercapsar import measure
from model import column_yield, sar
from model.sar import ModelError

UNIT = 9.25e-15
VREF = 1.2
LSB = 2 * VREF / 1024
CORNERS = ("tt_1v80_27c", "ss_1v62_m20c", "ff_1v98_85c")
HEADER = "row,where,value,unit,netlist\n"


def ideal(**changes):
    values = dict(unit_f=UNIT, mismatch=0.0, comparator_noise_v=0.0, comparator_offset_v=0.0,
                  temperature_c=27.0, kt_c=False)
    values.update(changes)
    return sar.Parameters(**values)


def normal_share(sigma_lsb, mean_lsb=0.0, window_lsb=2.5):
    scale = sigma_lsb * math.sqrt(2)
    return 0.5 * (math.erf((window_lsb - mean_lsb) / scale) - math.erf((-window_lsb - mean_lsb) / scale))


def binomial_band(share, columns=column_yield.COLUMNS):
    return 4 * math.sqrt(share * (1 - share) / columns)


def offset_line(corner, value, samples=30, unit="mV"):
    return f'comparator_offset,"{corner}, 3sigma of {samples} samples",{value},{unit},schematic\n'


def write_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


# ------------------------------------------------------------------------------
# Offset at a code centre
# ------------------------------------------------------------------------------
# The comparator decides on top_p - top_n > offset, and top_p - top_n starts
# at -Vd, so a positive offset lowers every transition by the offset. A code
# centre with offset o then converts to c + floor(0.5 + o / LSB), and a column
# holds its levels within 2 LSB for -2.5 LSB <= o < 2.5 LSB.

@pytest.mark.parametrize("offset_lsb, error", [(0.7, 1), (-0.7, -1), (2.4, 2), (2.6, 3), (-2.4, -2), (-2.6, -3)])
def test_offset_moves_every_code_centre_by_its_rounded_value(offset_lsb, error):
    offsets = np.full(3, offset_lsb * LSB)
    errors = column_yield.level_errors(ideal(), offsets, np.random.default_rng(1), None)
    assert errors.shape == (3, len(measure.LEVEL_CODES))
    assert np.all(errors == error)
    assert error == math.floor(0.5 + offset_lsb)


def test_each_column_keeps_its_own_offset():
    offsets = np.array([0.0, 1.2, -1.2, 3.0]) * LSB
    errors = column_yield.level_errors(ideal(), offsets, np.random.default_rng(1), None)
    assert list(errors[:, 0]) == [0, 1, -1, 3]


def test_offsets_must_match_the_columns():
    array = sar.Array.ideal(ideal(), draws=3)
    with pytest.raises(ModelError):
        sar.convert(array, np.zeros((1, 8)), np.zeros((1, 8)), offset_v=np.zeros(2))
    with pytest.raises(ModelError):
        sar.convert(array, np.zeros((1, 8)), np.zeros((1, 8)), offset_v=np.array([0.0, np.nan, 0.0]))


# ------------------------------------------------------------------------------
# Yield over 10,000 columns
# ------------------------------------------------------------------------------

def test_ideal_columns_all_pass():
    result = column_yield.run_columns(ideal(), 0.0, 0.0)
    assert result["passed"].size == column_yield.COLUMNS
    assert np.all(result["passed"])
    assert np.all(result["errors"] == 0)


def test_one_lsb_sigma_gives_the_normal_share():
    expected = math.erf(2.5 / math.sqrt(2))
    assert expected == pytest.approx(0.98758, abs=1e-5)
    result = column_yield.run_columns(ideal(), 0.0, LSB)
    assert np.mean(result["passed"]) == pytest.approx(expected, abs=binomial_band(expected))


@pytest.mark.parametrize("sigma_lsb", [0.5, 2.0])
def test_sigma_half_and_twice_stand_apart(sigma_lsb):
    # a factor of 2 on sigma moves the share by many binomial spreads
    expected = normal_share(sigma_lsb)
    share = np.mean(column_yield.run_columns(ideal(), 0.0, sigma_lsb * LSB)["passed"])
    assert share == pytest.approx(expected, abs=binomial_band(0.98758))
    assert abs(share - normal_share(1.0)) > 2 * binomial_band(0.98758)


def test_mean_offset_takes_its_share_off_one_side():
    expected = normal_share(1.0, mean_lsb=2.0)
    share = np.mean(column_yield.run_columns(ideal(), 2 * LSB, LSB)["passed"])
    assert expected == pytest.approx(0.6915, abs=1e-4)
    assert share == pytest.approx(expected, abs=binomial_band(expected))


def test_offset_beyond_the_window_fails_every_column():
    assert not np.any(column_yield.run_columns(ideal(), 2.6 * LSB, 0.0)["passed"])
    assert not np.any(column_yield.run_columns(ideal(), -2.6 * LSB, 0.0)["passed"])


def test_noise_and_mismatch_reach_the_columns():
    noisy = column_yield.run_columns(ideal(comparator_noise_v=2 * LSB), 0.0, 0.0, columns=2000)
    assert 0.1 < np.mean(noisy["passed"]) < 0.9
    drawn = column_yield.run_columns(ideal(mismatch=0.05), 0.0, 0.0, columns=2000)
    assert np.mean(drawn["passed"]) < 0.99


def test_offset_alone_matches_the_normal_share():
    assert column_yield.offset_only(0.0, LSB, LSB) == pytest.approx(0.98758, abs=1e-5)
    assert column_yield.offset_only(2 * LSB, LSB, LSB) == pytest.approx(0.6915, abs=1e-4)
    assert column_yield.offset_only(-2 * LSB, LSB, LSB) == pytest.approx(0.6915, abs=1e-4)
    assert column_yield.offset_only(3 * LSB, 0.0, LSB) == 0.0


def test_unusable_offset_sigma_fails():
    with pytest.raises(ModelError):
        column_yield.run_columns(ideal(), 0.0, -LSB)
    with pytest.raises(ModelError):
        column_yield.run_columns(ideal(), float("nan"), LSB)


# ------------------------------------------------------------------------------
# Offset record
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(-4.0, 14.0), (14.0, -4.0)])
def test_offset_record_gives_mean_and_sigma_in_either_order(tmp_path, order):
    lines = "".join(offset_line("tt_1v80_27c", value) for value in order)
    mean, sigma = column_yield.read_offset(write_values(tmp_path, lines), "tt_1v80_27c")
    assert mean == pytest.approx(5e-3)
    assert sigma == pytest.approx(3e-3)


def test_offset_record_takes_the_corner_from_where(tmp_path):
    lines = (offset_line("tt_1v80_27c", -6.0) + offset_line("tt_1v80_27c", 6.0)
             + "latch_delay,ss_1v62_m20c,0.56,ns,schematic\n"
             + offset_line("ss_1v62_m20c", -10.0) + offset_line("ss_1v62_m20c", 14.0)
             + offset_line("ff_1v98_85c", -2.0) + offset_line("ff_1v98_85c", 1.0))
    path = write_values(tmp_path, lines)
    assert column_yield.read_offset(path, "tt_1v80_27c") == pytest.approx((0.0, 2e-3))
    assert column_yield.read_offset(path, "ss_1v62_m20c") == pytest.approx((2e-3, 4e-3))
    assert column_yield.read_offset(path, "ff_1v98_85c") == pytest.approx((-0.5e-3, 0.5e-3))


@pytest.mark.parametrize("lines", [
    "",
    offset_line("ss_1v62_m20c", -6.0) + offset_line("ss_1v62_m20c", 6.0),
    offset_line("tt_1v80_27c", -6.0),
    offset_line("tt_1v80_27c", -6.0) + offset_line("tt_1v80_27c", 6.0) + offset_line("tt_1v80_27c", 7.0),
    offset_line("tt_1v80_27c", -6.0) + offset_line("tt_1v80_27c", "six"),
    offset_line("tt_1v80_27c", -6.0) + offset_line("tt_1v80_27c", "nan"),
    offset_line("tt_1v80_27c", -6.0) + offset_line("tt_1v80_27c", 6.0, samples=29),
    offset_line("tt_1v80_27c", -6.0) + offset_line("tt_1v80_27c", 6.0, unit="V"),
    'comparator_offset,tt_1v80_27c,-0.1,mV,schematic\n',
])
def test_missing_or_garbled_offset_fails(tmp_path, lines):
    with pytest.raises(ModelError):
        column_yield.read_offset(write_values(tmp_path, lines), "tt_1v80_27c")


def test_offset_record_missing_or_without_columns_fails(tmp_path):
    with pytest.raises(ModelError):
        column_yield.read_offset(tmp_path / "absent.csv", "tt_1v80_27c")
    path = tmp_path / "values.csv"
    path.write_text("row,value\ncomparator_offset,1.0\n")
    with pytest.raises(ModelError):
        column_yield.read_offset(path, "tt_1v80_27c")


def test_bench_without_offset_record_fails(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                   "SIGNOFF_CORNER": "tt_1v80_27c"}
    with pytest.raises(ModelError):
        column_yield.bench(environment)
    environment[column_yield.OFFSET_VARIABLE] = str(tmp_path / "absent.csv")
    with pytest.raises(ModelError):
        column_yield.bench(environment)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def write_run(out, corner, yield_pct):
    folder = out / "model" / "spec" / "column_yield" / corner
    folder.mkdir(parents=True)
    record = {field: 0 for field, _, _ in column_yield.TABLE_FIELDS}
    record.update(columns=10000, offset_samples=30, yield_pct=yield_pct,
                  failing_columns=int(round(100 * (100 - yield_pct))))
    (folder / column_yield.RECORD).write_text(json.dumps(record))
    (folder / "command.log").write_text(f"yield_pct = {yield_pct}\n")


def test_table_keeps_every_corner_in_order(tmp_path):
    for corner, share in zip(CORNERS, (97.5, 12.25, 88.0)):
        write_run(tmp_path, corner, share)
    assert column_yield.table(tmp_path, CORNERS) == 0
    rows = (tmp_path / "yield.csv").read_text().splitlines()
    assert [row.split(",")[0] for row in rows[1:]] == list(CORNERS)
    assert "| ss_1v62_m20c | 12.25 | 8775 |" in (tmp_path / "yield.md").read_text()
    assert (tmp_path / "ff_1v98_85c.log").read_text() == "yield_pct = 88.0\n"


def test_table_with_a_corner_missing_fails_and_still_records(tmp_path):
    write_run(tmp_path, "tt_1v80_27c", 97.5)
    write_run(tmp_path, "ff_1v98_85c", 88.0)
    assert column_yield.table(tmp_path, CORNERS) == 1
    text = (tmp_path / "yield.md").read_text()
    assert "| ss_1v62_m20c | no result" in text and "| tt_1v80_27c | 97.50 |" in text


def test_table_without_its_folder_fails(tmp_path):
    assert column_yield.table(tmp_path / "absent", CORNERS) == 1


def test_table_with_a_garbled_record_fails(tmp_path):
    for corner in CORNERS:
        write_run(tmp_path, corner, 90.0)
    (tmp_path / "model/spec/column_yield/ff_1v98_85c" / column_yield.RECORD).write_text("{yield")
    assert column_yield.table(tmp_path, CORNERS) == 1
