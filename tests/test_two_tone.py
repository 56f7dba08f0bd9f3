import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import two_tone  # noqa: E402


def test_compression_point_between_levels():
    # gain 8 dB, then 7.5 and 6.5 dB: 1 dB down halfway between -9 and -6 dBm
    point = two_tone.compression_point([-30, -9, -6], [-22.0, -1.5, 0.5])
    assert point[0] == pytest.approx(-7.5)
    assert point[1] == pytest.approx(-0.5)


def test_no_compression_point_in_a_linear_sweep():
    assert two_tone.compression_point([-30, -20, -10], [-22.0, -12.0, -2.0]) is None


def test_only_products_over_the_floor_are_read():
    tones = {-30.0: {"im3_low_dbm": -78.0, "im3_high_dbm": -76.0},
             -25.0: {"im3_low_dbm": -78.5, "im3_high_dbm": -72.0},
             -20.0: {"im3_low_dbm": -55.0, "im3_high_dbm": -53.0}}
    assert two_tone.readable_levels(tones) == [-20]
    # either side left at the floor keeps the level out
    tones[-20.0]["im3_high_dbm"] = -70.0
    assert two_tone.readable_levels(tones) == []
