"""Tests of tools/characterise.py's reading of the crossings record."""

import pytest

from tools import characterise

RECORD = """\
| crossing | bench | VCC | row | figure | limit | state | CPU s | run |
|---|---|---|---|---|---|---|---|---|
| cold_a | test_mode | 2.35 V | test_mode_error | 0.25 dB | <= 1.5 dB | met | 467 | `signoff sim records/crossings.toml test_mode --corner cold_a -j 1` at 1234abc |
| cold_a | test_mode | 2.35 V | test_mode_settling | 0.1565 % | <= 2 % | met | 467 |  |
| hot_b | test_mode | 2.65 V | test_mode_error |  | <= 1.5 dB | failed: ngspice: Error: no operating point; see run.log | 75 | `signoff sim records/crossings.toml test_mode --corner hot_b -j 1` at 5678def |

| crossing | bench | VCC | every figure printed |
|---|---|---|---|
| cold_a | conversion | 2.35 V | gain_db = 9.7, rf_dbm = -20.3 |
| cold_a | test_mode | 2.35 V | estimate_error_db = 0.25, estimate_signed_db = -0.25, estimated_gain_db = 9.4, simulated_gain_db = 9.65 |
| hot_b | test_mode | 2.65 V |  |

| crossing | test_mode_error | signed | simulated gain | combiner centre | test_mode_settling |
|---|---|---|---|---|---|
| hot_b | 0.35 dB | +0.35 dB | 3.78 dB | 5.033 GHz | 1.13 % |

Text after the table.
"""


def test_crossing_estimates_known_answer():
    found = characterise.crossing_estimates(RECORD)
    assert set(found) == {"cold_a", "hot_b"}
    assert found["cold_a"]["commit"] == "1234abc"
    assert found["cold_a"]["figures"]["estimated_gain_db"] == pytest.approx(9.4)
    assert found["cold_a"]["figures"]["simulated_gain_db"] == pytest.approx(9.65)
    assert "figures" not in found["hot_b"]
    assert found["hot_b"]["failed"].startswith("failed: ngspice")


def test_sparse_estimates_sign():
    # +0.35 dB signed on 3.78 dB simulated: the estimate is 4.13 dB, not 3.43 dB.
    assert characterise.sparse_estimates(RECORD) == {"hot_b": pytest.approx((3.78, 4.13))}
    assert characterise.sparse_estimates(RECORD.replace("+0.35 dB |", "-0.35 dB |")) == {"hot_b": pytest.approx((3.78, 3.43))}


def test_garbled_figure_fails():
    with pytest.raises(SystemExit, match="not a figure"):
        characterise.crossing_estimates(RECORD.replace("estimated_gain_db = 9.4", "estimated_gain_db = nine"))


def test_garbled_sparse_row_fails():
    with pytest.raises(SystemExit, match="Sparse row"):
        characterise.sparse_estimates(RECORD.replace("| 3.78 dB |", "| n/a |"))


def test_no_sparse_table_is_empty():
    assert characterise.sparse_estimates(RECORD.split("| crossing | test_mode_error")[0]) == {}


@pytest.mark.parametrize("ghz, name", [(5.2, "LO + IF"), (4.6, "LO - IF"), (14.4, "3xLO - IF"), (15.0, "3xLO + IF"),
                                       (5.8, "LO + 3xIF"), (0.6, "2xIF"), (9.8, "2xLO")])
def test_mixing_product_known_answers(ghz, name):
    assert characterise.mixing_product(ghz * 1e9) == name


BALUN_CURVE = [(4.4, 0.9, -6.0, 9.0), (4.9, 0.1, 0.5, 20.0), (5.5, -0.3, 2.0, 15.0)]


@pytest.mark.parametrize("curve", [BALUN_CURVE, BALUN_CURVE[::-1]])
def test_balun_summary_worst_points_either_order(curve):
    line = characterise.balun_summary("tt", curve)
    assert "imbalance at most +0.90 dB (4.4 GHz)" in line
    assert "phase error at most -6.00 degrees (4.4 GHz)" in line
    assert "return loss at least 9.0 dB (4.4 GHz)" in line


def test_balun_summary_negative_side_is_worst():
    # -0.8 dB is worse than +0.6 dB: the worst pick compares magnitudes, not signed values.
    line = characterise.balun_summary("tt", [(4.4, 0.6, 1.0, 20.0), (5.0, -0.8, -1.0, 20.0)])
    assert "imbalance at most -0.80 dB (5.0 GHz)" in line


def test_balun_summary_where_the_limits_hold():
    assert "at 2 of 3 points, from 4.9 to 5.5 GHz" in characterise.balun_summary("tt", BALUN_CURVE)
    assert "every point" in characterise.balun_summary("tt", BALUN_CURVE[1:])
    assert "no point holds" in characterise.balun_summary("tt", BALUN_CURVE[:1])
    # 0.5 dB, 5 degrees and 10 dB are inside the limits; a hair beyond each is outside.
    assert "every point" in characterise.balun_summary("tt", [(4.9, -0.5, 5.0, 10.0)])
    for point in ((4.9, 0.51, 0.0, 20.0), (4.9, 0.0, -5.01, 20.0), (4.9, 0.0, 0.0, 9.99)):
        assert "no point holds" in characterise.balun_summary("tt", [point])
