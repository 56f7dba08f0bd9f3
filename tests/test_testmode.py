"""Tests of the test-mode estimate (measure/testmode.py): known readings, signs, and bad input."""

import math

import pytest

from measure import MeasureError
from measure import testmode as tm


def make_readings(wanted_v, f0, temperature_c, k=0.6, drop=0.35, zero=1.466, off49=1.11, off55=1.12):
    """The six readings that a detector of coupling k would give for a 5.2 GHz tone of wanted_v."""
    vt = tm.thermal_voltage(temperature_c)
    h = tm.response(tm.F_WANTED, f0)
    p49 = wanted_v**2 * (h + tm.response(tm.F_IMAGE_49, f0)) / h
    p55 = wanted_v**2 * (h + tm.response(tm.F_IMAGE_55, f0)) / h
    return {"d49_on": off49 - drop * k * p49 / (4 * vt**2), "d49_off": off49,
            "d55_on": off55 - drop * k * p55 / (4 * vt**2), "d55_off": off55,
            "ref": zero - drop, "zero": zero}


@pytest.mark.parametrize("f0", [4.95e9, 5.2e9, 5.45e9])
def test_wanted_term_recovered(f0):
    readings = make_readings(0.03, f0, 27.0)
    raw, found = tm.raw_estimate_db(readings, 27.0)
    assert found == pytest.approx(f0, rel=1e-4)
    assert raw == pytest.approx(10 * math.log10(0.6 * 0.03**2), abs=1e-3)


def test_factor_two_in_amplitude_is_six_db():
    a, _ = tm.raw_estimate_db(make_readings(0.03, 5.1e9, 27.0), 27.0)
    b, _ = tm.raw_estimate_db(make_readings(0.06, 5.1e9, 27.0), 27.0)
    assert b - a == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_temperature_enters_as_vt_squared():
    # The same readings read at -40 C and at 85 C differ by 20 log10(358.15 / 233.15) = 3.73 dB.
    readings = make_readings(0.03, 5.2e9, 27.0)
    cold, _ = tm.raw_estimate_db(readings, -40.0)
    hot, _ = tm.raw_estimate_db(readings, 85.0)
    assert hot - cold == pytest.approx(20 * math.log10(358.15 / 233.15), abs=1e-3)


@pytest.mark.parametrize("offset", [-2.0, 2.0])
def test_error_printed_as_magnitude(offset):
    readings = make_readings(0.03, 5.2e9, 27.0)
    raw, _ = tm.raw_estimate_db(readings, 27.0)
    result = tm.estimate(readings, 27.0, simulated_gain_db=10.0, constant_db=10.0 - raw + offset)
    assert result["estimate_error_db"] == pytest.approx(2.0, abs=1e-6)
    assert result["estimate_signed_db"] == pytest.approx(offset, abs=1e-6)


def test_swapped_on_and_off_fail():
    readings = make_readings(0.03, 5.2e9, 27.0)
    readings["d49_on"], readings["d49_off"] = readings["d49_off"], readings["d49_on"]
    with pytest.raises(MeasureError, match="did not respond"):
        tm.raw_estimate_db(readings, 27.0)


def test_swapped_ref_and_zero_fail():
    readings = make_readings(0.03, 5.2e9, 27.0)
    readings["ref"], readings["zero"] = readings["zero"], readings["ref"]
    with pytest.raises(MeasureError, match="not below"):
        tm.raw_estimate_db(readings, 27.0)


def test_readings_file(tmp_path):
    readings = make_readings(0.03, 5.2e9, 27.0)
    path = tmp_path / "readings.txt"
    path.write_text("* header\n" + "\n".join(f"{k} = {v:.9f}" for k, v in readings.items()) + "\n")
    assert tm.read_readings(path) == pytest.approx(readings, abs=1e-9)


@pytest.mark.parametrize("text", ["d49_on = 1.0\n", "d49_on = \nd49_off = 1\nd55_on = 1\nd55_off = 1\nref = 1\nzero = 1\n",
                                  "nonsense line\n", "d49_on = 1\nd49_off = 1\nd55_on = 1\nd55_off = 1\nref = 1\nzero = nan\n"])
def test_garbled_readings_fail(tmp_path, text):
    path = tmp_path / "readings.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        tm.read_readings(path)


def test_missing_readings_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        tm.read_readings(tmp_path / "readings.txt")


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(MeasureError, match="no calibration"):
        tm.calibration_db(tmp_path / "none.json")


def test_unknown_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        tm.test_mode(tmp_path)
