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


READ = {"tone_low_dbm": -12.5, "tone_high_dbm": -12.3, "im3_low_dbm": -59.1, "im3_high_dbm": -57.4,
        "floor_dbm": -91.5, "im3_over_floor_db": 32.4, "oip3_dbm": 10.2}


def test_a_level_read_over_the_floor_is_compared():
    row, difference, failed = two_tone.tone_row("tt", -20, "tabard_upmix", READ, 10.9)
    assert difference == pytest.approx(0.7) and not failed
    assert "| 10.20 dBm | 10.90 dBm | +0.70 dB |" in row


def test_a_refused_level_is_shown_without_an_oip3():
    refused = {name: value for name, value in READ.items() if name != "oip3_dbm"}
    refused["im3_over_floor_db"] = 7.0
    row, difference, failed = two_tone.tone_row("tt", -25, "tabard_upmix", refused, 11.0)
    assert difference is None and not failed
    assert "refused" in row and "7.0 dB" in row


def test_a_run_without_figures_fails_the_record():
    row, difference, failed = two_tone.tone_row("fast_hot", -15, "tabard_upmix_se", {}, 9.0)
    assert failed and difference is None and "failed" in row
    _, _, failed = two_tone.tone_row("tt", -20, "tabard_upmix", READ, None)
    assert failed


def test_run_folders_name_their_corner_and_level():
    match = two_tone.RUN_NAME.match("slow_cold_tone_dbm_-20.0")
    assert match.group(1) == "slow_cold" and float(match.group(2)) == -20


def test_tone_runs_are_read_from_the_benchs_own_folder(tmp_path):
    folder = tmp_path / "se_two_tone" / "spec" / "se_two_tone" / "fast_hot_tone_dbm_-25.0"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("im3_low_dbm = -80.5\nfloor_dbm = -110.2\n")
    runs = two_tone.tone_runs(tmp_path / "se_two_tone", "se_two_tone")
    assert runs == {("fast_hot", -25.0): {"im3_low_dbm": -80.5, "floor_dbm": -110.2}}
