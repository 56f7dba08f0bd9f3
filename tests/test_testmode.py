"""Tests of the test-mode estimate (measure/testmode.py): known readings, signs, and bad input."""

import json
import math

import numpy as np
import pytest

from measure import MeasureError, run
from measure import calibrate_test_mode as calibrate
from measure import testmode as tm


def make_readings(wanted_v, f0, temperature_c, k=0.6, drop=0.35, zero=1.466, off49=1.11, off55=1.12):
    """The six readings that a detector of coupling k would give for a 5.2 GHz tone of wanted_v.

    Its change is its own IF-off drop (zero - off) times x; the reference sits `drop` below zero.
    """
    vt = tm.thermal_voltage(temperature_c)
    h = tm.response(tm.F_WANTED, f0)
    p49 = wanted_v**2 * (h + tm.response(tm.F_IMAGE_49, f0)) / h
    p55 = wanted_v**2 * (h + tm.response(tm.F_IMAGE_55, f0)) / h
    return {"d49_on": off49 - (zero - off49) * k * p49 / (4 * vt**2), "d49_off": off49,
            "d55_on": off55 - (zero - off55) * k * p55 / (4 * vt**2), "d55_off": off55,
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


@pytest.mark.parametrize("drop", [0.2, 0.35, 0.6])
def test_reference_mismatch_does_not_move_the_estimate(drop):
    # A reference branch that does not match the detector (its drop 0.2 or 0.6 V against the
    # detector's 0.356 V) changes nothing: the detector is its own reference.
    raw, _ = tm.raw_estimate_db(make_readings(0.03, 5.2e9, 27.0, drop=drop), 27.0)
    assert raw == pytest.approx(10 * math.log10(0.6 * 0.03**2), abs=1e-3)


def test_off_reading_above_zero_fails():
    readings = make_readings(0.03, 5.2e9, 27.0)
    readings["d55_off"] = readings["zero"] + 0.01
    with pytest.raises(MeasureError, match="not below the zero"):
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


# READINGS FROM THE WAVEFORMS

def settling(t, final, step, tau, start=0.0):
    return np.where(t < start, final - step, final - step * np.exp(-(t - start) / tau))


def test_residual_drift_of_an_exponential():
    # On one exponential the window means' changes are geometric, so the residual after the last
    # window is exactly its distance from the final value (45 mV settling with 9 ns, 10 ns windows).
    t = np.linspace(0, 70e-9, 70001)
    v = settling(t, 0.9, 0.045, 9e-9)
    means = tm.window_means(t, v, 70e-9, 10e-9)
    assert tm.residual_drift(*means) == pytest.approx(abs(means[-1] - 0.9), rel=1e-3)
    assert abs(means[-1] - 0.9) > 1e-5


@pytest.mark.parametrize("sign", [1, -1])
def test_residual_drift_either_direction(sign):
    assert tm.residual_drift(1.0, 1.0 + sign * 0.004, 1.0 + sign * 0.006) == pytest.approx(0.002, rel=1e-9)


def test_residual_drift_without_decay_is_taken_large():
    # A change that does not shrink is taken at r = 0.9: nine times the last step, not zero.
    assert tm.residual_drift(1.0, 1.001, 1.002) == pytest.approx(0.009, rel=1e-9)
    assert tm.residual_drift(1.0, 1.001, 1.0) == pytest.approx(0.009, rel=1e-9)


def write_run(folder, on49=0.933, off49=0.978, on55=0.929, off55=0.977, ref=0.980, zero=1.417, tau=9e-9):
    (folder / "plan.txt").write_text("if_start = 20e-9\ndetector_end = 70e-9\noff_window = 5e-9\non_window = 10e-9\n"
                                     "level_end = 12e-9\nlevel_window = 4e-9\n")
    t = np.linspace(0, 70e-9, 14001)
    for lo, on, off in (("49", on49, off49), ("55", on55, off55)):
        v = np.where(t < 20e-9, off, on + (off - on) * np.exp(-(t - 20e-9) / tau))
        folder.joinpath(f"tm_lo{lo}.dat").write_text("time v(test)\n" + "".join(f"{a:.12e} {b:.12e}\n" for a, b in zip(t, v)))
    t = np.linspace(0, 12e-9, 2401)
    for name, level in (("ref", ref), ("zero", zero)):
        folder.joinpath(f"tm_{name}.dat").write_text("time v(test)\n" + "".join(f"{a:.12e} {level:.12e}\n" for a in t))


def test_readings_from_runs_known_answer(tmp_path):
    write_run(tmp_path)
    readings, drifts = tm.readings_from_runs(tmp_path)
    assert readings["d49_off"] == pytest.approx(0.978, abs=1e-6)
    assert readings["d55_off"] == pytest.approx(0.977, abs=1e-6)
    # The IF-on reading still holds its residual: about 0.045 exp(-45/9) of the 45 mV change.
    assert readings["d49_on"] - 0.933 == pytest.approx(0.045 * 9 / 10 * np.exp(-40 / 9) * (1 - np.exp(-10 / 9)), rel=0.02)
    assert drifts["d49_on"] == pytest.approx(100 * (readings["d49_on"] - 0.933) / 0.045, rel=0.05)
    assert drifts["ref"] == pytest.approx(0, abs=1e-9) and drifts["zero"] == pytest.approx(0, abs=1e-9)


def test_a_read_cut_short_shows_as_drift(tmp_path):
    write_run(tmp_path, tau=20e-9)
    _, drifts = tm.readings_from_runs(tmp_path)
    assert drifts["d49_on"] > 2.0


def test_missing_plan_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "plan.txt").unlink()
    with pytest.raises(MeasureError, match="plan.txt"):
        tm.readings_from_runs(tmp_path)


def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "tm_lo55.dat").unlink()
    with pytest.raises(MeasureError, match="tm_lo55.dat"):
        tm.readings_from_runs(tmp_path)


# CALIBRATION OF EACH MACRO

def write_gain(folder, gain_db):
    """tm_gain.dat with the 5.2 GHz tone at RFOUT that a conversion gain of gain_db gives."""
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** ((gain_db - 30) / 10))
    t = np.arange(0, 15e-9 + 1e-12, 2e-12)
    v = amplitude * np.sin(2 * np.pi * 5.2e9 * t + 0.3) + 0.001 * np.sin(2 * np.pi * 4.9e9 * t)
    folder.joinpath("tm_gain.dat").write_text("time v(rfload)\n" + "".join(f"{a:.12e} {b:.12e}\n" for a, b in zip(t, v)))


def typical_run(root, bench="se_test_mode", corner="tt", wanted_v=0.03, gain_db=9.0, tau=1e-9):
    """A run folder as signoff leaves it, settled unless tau says otherwise, whose raw estimate is
    10 log10(0.6 wanted_v^2) at 27 C."""
    folder = root / "out" / "spec" / bench / corner
    folder.mkdir(parents=True)
    r = make_readings(wanted_v, 5.3e9, 27.0)
    write_run(folder, on49=r["d49_on"], off49=r["d49_off"], on55=r["d55_on"], off55=r["d55_off"], ref=r["ref"],
              zero=r["zero"], tau=tau)
    write_gain(folder, gain_db)
    return folder


def test_calibration_known_answer(tmp_path):
    # Raw estimate 10 log10(0.6 * 0.03^2) = -27.67 dB against a 9 dB gain: the constant is 36.67 dB.
    record = calibrate.calibrate(typical_run(tmp_path), "se_test_mode", "abc1234")
    assert record["constant_db"] == pytest.approx(9.0 - 10 * math.log10(0.6 * 0.03**2), abs=0.02)
    assert record["bench"] == "se_test_mode" and record["commit"] == "abc1234"
    assert record["command"] == f"signoff sim signoff/tabard_upmix.toml se_test_mode --corner tt --out {tmp_path / 'out'}"


def test_calibrated_estimate_follows_the_gain(tmp_path, monkeypatch):
    # Calibrated at 0.03 V and 9 dB, a run with twice the tone reads 6.02 dB more, not 3 or 12.
    path = tmp_path / "se.json"
    path.write_text(json.dumps(calibrate.calibrate(typical_run(tmp_path), "se_test_mode", "abc1234")))
    monkeypatch.setitem(tm.CALIBRATIONS, "se_test_mode", path)
    later = typical_run(tmp_path / "later", wanted_v=0.06, gain_db=15.0)
    result = tm.test_mode(later, temperature_c=27.0, bench="se_test_mode")
    assert result["estimated_gain_db"] == pytest.approx(9.0 + 20 * math.log10(2), abs=0.03)
    assert result["estimate_error_db"] < 0.05


def test_measure_prints_the_single_ended_figures(tmp_path, monkeypatch, capsys):
    path = tmp_path / "se.json"
    path.write_text(json.dumps(calibrate.calibrate(typical_run(tmp_path), "se_test_mode", "abc1234")))
    monkeypatch.setitem(tm.CALIBRATIONS, "se_test_mode", path)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert run.main(["measure", "se_test_mode", str(tmp_path / "out/spec/se_test_mode/tt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["estimate_error_db"]) < 0.05
    assert float(printed["settle_drift_pct"]) < 0.01


def test_each_bench_reads_its_own_committed_calibration():
    assert tm.calibration_db(tm.CALIBRATIONS["test_mode"], "test_mode") == pytest.approx(43.8955, abs=1e-9)
    assert math.isfinite(tm.calibration_db(tm.CALIBRATIONS["se_test_mode"], "se_test_mode"))


@pytest.mark.parametrize("made_from, used_by", [("test_mode", "se_test_mode"), ("se_test_mode", "test_mode")])
def test_calibration_of_the_other_macro_fails(made_from, used_by):
    with pytest.raises(MeasureError, match=f"made from a {made_from} run"):
        tm.calibration_db(tm.CALIBRATIONS[made_from], used_by)


def test_missing_single_ended_calibration_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(tm.CALIBRATIONS, "se_test_mode", tmp_path / "none.json")
    with pytest.raises(MeasureError, match="no calibration"):
        tm.test_mode(typical_run(tmp_path), temperature_c=27.0, bench="se_test_mode")


@pytest.mark.parametrize("text", ["{not json", "[]", '{"bench": "se_test_mode"}', '{"bench": "se_test_mode", "constant_db": "x"}',
                                  '{"bench": "se_test_mode", "constant_db": NaN}', '{"constant_db": 40.0}'])
def test_garbled_calibration_fails(tmp_path, text):
    path = tmp_path / "se.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        tm.calibration_db(path, "se_test_mode")


def test_calibration_refuses_unsettled_readings(tmp_path):
    with pytest.raises(MeasureError, match="not settled"):
        calibrate.calibrate(typical_run(tmp_path, tau=20e-9), "se_test_mode", "abc1234")


@pytest.mark.parametrize("bench, corner, message", [("test_mode", "tt", "not a se_test_mode run"),
                                                    ("se_test_mode", "slow_cold", "a run at slow_cold")])
def test_calibration_refuses_another_bench_or_corner(tmp_path, bench, corner, message):
    with pytest.raises(MeasureError, match=message):
        calibrate.calibrate(typical_run(tmp_path, bench=bench, corner=corner), "se_test_mode", "abc1234")


def test_failed_calibration_writes_nothing(tmp_path):
    target = tmp_path / "se.json"
    folder = typical_run(tmp_path, tau=20e-9)
    assert calibrate.main(["calibrate", "--bench", "se_test_mode", "--to", str(target), str(folder)]) == 1
    assert not target.exists()
