"""The test-mode gain estimate: the datasheet's procedure, from readings on the TEST pin only.

Each reading is the mean of TEST over the last window of its state (benches/test_mode.sp and
se_test_mode.sp write the waveforms and, in plan.txt, the times). Its residual drift is what the
last three windows' means still leave to come, were they one decaying exponential: d2 r / (1 - r),
with d1 and d2 the changes between the windows and r = d2 / d1, taken as 0.9 where the windows show
no such decay.
It is printed in % of the IF on-off change of its LO frequency (ref and zero: of the smaller drop Z - D_off).

Readings (volts on TEST, LO on throughout):
  d49_on, d49_off   detector with the IF on and off, LO 4.9 GHz (5.2 GHz upper sideband, 4.6 GHz image)
  d55_on, d55_off   the same at LO 5.5 GHz (5.2 GHz lower sideband, 5.8 GHz image)
  ref               the reference branch, through the same follower: a bias screen (it must lie below
                    zero), not an input of the estimate
  zero              the follower with its input on the top of the loads (no drop)

The equations:
  Z - D_off = I_D R_L (1 + x_LO) the detector's own drop with the IF off: its bias current times its
                                 load, with x_LO the LO's own squared term. The detector is its own
                                 reference: the reference branch's drop Z - R carries the mismatch of
                                 six other devices (Z - D_off over Z - R from 0.81 to 1.76 on 8 fixed
                                 seeds at typical, doc/mismatch.md). Without mismatch the two drops,
                                 which then differ only by x_LO and the loops' small systematic
                                 difference, agree within 1 % (doc/crossings.md), so x_LO is small
  x = (D_off - D_on) / (Z - D_off)  the detector's relative current rise, for one LO frequency
  x = k v^2 / (4 Vt^2)           the squaring law (the detector's own, measured on the block): v is the
                                 sum of the tones' squared amplitudes at the combiner's output, k the
                                 coupling, Vt = k_B T / q at the tester's known temperature T
  p = 4 Vt^2 x = k (w^2 + i^2)   w the 5.2 GHz tone, i the image of that LO frequency
  i^2 / w^2 = h(f_i) / h(5.2 GHz), h(f) = 1 / (1 + Q^2 (f/f0 - f0/f)^2)
                                 the combiner's response, of loaded Q (the design's, below) and unknown
                                 centre f0; the two readings' ratio p49 / p55 fixes f0
  w^2 k = p49 h(5.2) / (h(5.2) + h(4.6))
  gain estimate = 10 log10(w^2 k) + C, C the one calibration constant, fixed at typical
The estimate's error against the simulated gain is printed as a magnitude (estimate_error_db), and
signed under another name (estimate_signed_db): a signed dB error would pass a lone max.
"""

import json
import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import MeasureError
from .tones import F_RF, IF_AVAILABLE_DBM, last_window
from .waves import read_wrdata

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
LOADED_Q = 9.4  # the combiner's loaded Q at typical (block run of the combiner and follower, schematic)
F_WANTED, F_IMAGE_49, F_IMAGE_55 = 5.2e9, 4.6e9, 5.8e9
READINGS = ("d49_on", "d49_off", "d55_on", "d55_off", "ref", "zero")
PLAN = ("if_start", "detector_end", "off_window", "on_window", "level_end", "level_window")
CALIBRATION = Path(__file__).with_name("test_mode_calibration.json")
# Each macro has its own constant: the single-ended LO reaches the detector through the balun.
CALIBRATIONS = {"test_mode": CALIBRATION, "se_test_mode": Path(__file__).with_name("test_mode_calibration_se.json")}


def read_readings(path):
    """{name: volts} of the six readings in a readings file of 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in READINGS:
            raise MeasureError(f"{path}: a line is not a reading: {line!r}")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    missing = [name for name in READINGS if name not in found]
    if missing:
        raise MeasureError(f"{path}: no reading of {', '.join(missing)}")
    return found


def read_plan(path):
    """{name: seconds} of the bench's times, from its plan.txt of 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    plan = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        try:
            plan[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: a line is not 'name = seconds': {line!r}") from None
        if not equals:
            raise MeasureError(f"{path}: a line is not 'name = seconds': {line!r}")
    missing = [name for name in PLAN if name not in plan]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return plan


def window_means(time, values, end, window, count=3):
    """Means of values over `count` windows of `window` seconds, the last ending at `end`, oldest first."""
    start = end - count * window
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise MeasureError(f"the windows {start:.4g}-{end:.4g} s are not inside the run {time[0]:.4g}-{time[-1]:.4g} s")
    means = []
    for k in range(count):
        a, b = start + k * window, start + (k + 1) * window
        grid = np.linspace(a, b, 2001)
        means.append(float(np.trapezoid(np.interp(grid, time, values), grid) / window))
    return means


def residual_drift(m1, m2, m3):
    """Volts still to come after m3, the last of three window means, if they decay geometrically."""
    d1, d2 = m2 - m1, m3 - m2
    ratio = d2 / d1 if d1 != 0 and d1 * d2 > 0 and abs(d2) < abs(d1) else 0.9
    ratio = min(ratio, 0.9)
    return abs(d2) * ratio / (1 - ratio)


def readings_from_runs(folder):
    """({reading: volts}, {reading: drift in %}) from a test_mode run's waveforms and plan."""
    folder = Path(folder)
    plan = read_plan(folder / "plan.txt")
    means, drifts = {}, {}
    runs = {"49": "tm_lo49.dat", "55": "tm_lo55.dat"}
    for lo, name in runs.items():
        data = read_wrdata(folder / name)
        off = window_means(data["time"], data["v(test)"], plan["if_start"], plan["off_window"])
        on = window_means(data["time"], data["v(test)"], plan["detector_end"], plan["on_window"])
        means[f"d{lo}_off"], means[f"d{lo}_on"] = off[-1], on[-1]
        change = abs(off[-1] - on[-1])
        if change <= 0:
            raise MeasureError(f"the detector did not respond to the IF at LO {lo[0]}.{lo[1]} GHz")
        drifts[f"d{lo}_off"] = 100 * residual_drift(*off) / change
        drifts[f"d{lo}_on"] = 100 * residual_drift(*on) / change
    levels = {}
    for name in ("ref", "zero"):
        data = read_wrdata(folder / f"tm_{name}.dat")
        levels[name] = window_means(data["time"], data["v(test)"], plan["level_end"], plan["level_window"])
        means[name] = levels[name][-1]
    drop = min(means["zero"] - means["d49_off"], means["zero"] - means["d55_off"])
    if drop <= 0:
        raise MeasureError("a detector IF-off reading is not below the zero reading")
    for name in ("ref", "zero"):
        drifts[name] = 100 * residual_drift(*levels[name]) / drop
    return means, drifts


def thermal_voltage(temperature_c):
    if not -60 <= temperature_c <= 150:
        raise MeasureError(f"{temperature_c} C is no tester temperature")
    return BOLTZMANN_OVER_Q * (temperature_c + 273.15)


def detector_power(on, off, zero, temperature_c):
    """p = 4 Vt^2 (D_off - D_on) / (Z - D_off), in V^2: k times the squared tone amplitudes."""
    drop = zero - off
    if drop <= 0:
        raise MeasureError(f"the detector's IF-off reading {off:.4f} V is not below the zero reading {zero:.4f} V")
    rise = (off - on) / drop
    if rise <= 0:
        raise MeasureError(f"the detector did not respond to the IF: on {on:.5f} V, off {off:.5f} V")
    return 4 * thermal_voltage(temperature_c) ** 2 * rise


def bias_screen(readings):
    """The reference branch below the zero reading: the detector's bias loop runs (not part of the estimate)."""
    if readings["zero"] - readings["ref"] <= 0:
        raise MeasureError(f"the reference reading {readings['ref']:.4f} V is not below the zero reading "
                           f"{readings['zero']:.4f} V: the detector's bias is not there")


def response(f, f0, q=LOADED_Q):
    return 1 / (1 + q**2 * (f / f0 - f0 / f) ** 2)


def wanted_power(p49, p55, q=LOADED_Q):
    """(k w^2, f0): the 5.2 GHz term from the two LO frequencies' detector powers."""
    def mismatch(f0):
        h = response(F_WANTED, f0, q)
        return (h + response(F_IMAGE_49, f0, q)) / (h + response(F_IMAGE_55, f0, q)) - p49 / p55

    low, high = 4.4e9, 6.0e9
    if mismatch(low) * mismatch(high) > 0:
        raise MeasureError(f"the readings' ratio {p49 / p55:.3f} puts the combiner outside {low / 1e9}-{high / 1e9} GHz")
    f0 = brentq(mismatch, low, high, xtol=1e3)
    h = response(F_WANTED, f0, q)
    return p49 * h / (h + response(F_IMAGE_49, f0, q)), f0


def raw_estimate_db(readings, temperature_c):
    """10 log10(k w^2) and the centre f0, before the calibration constant."""
    r = readings
    bias_screen(r)
    p49 = detector_power(r["d49_on"], r["d49_off"], r["zero"], temperature_c)
    p55 = detector_power(r["d55_on"], r["d55_off"], r["zero"], temperature_c)
    wanted, f0 = wanted_power(p49, p55)
    return 10 * math.log10(wanted), f0


def calibration_bench(data):
    """The bench a calibration record was made from: its own entry, or the run folder signoff named
    (OUT/spec/BENCH/CORNER) in records written before the entry existed."""
    if "bench" in data:
        return data["bench"]
    parts = Path(str(data.get("run", ""))).parts
    return parts[-2] if len(parts) >= 3 and parts[-3] == "spec" else None


def calibration_db(path=CALIBRATION, bench="test_mode"):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no calibration; run python3 -m measure.calibrate_test_mode --bench {bench} on a typical {bench} run")
    try:
        data = json.loads(path.read_text())
        constant = float(data["constant_db"])
    except (ValueError, TypeError, KeyError, AttributeError):
        raise MeasureError(f"{path}: no readable constant_db") from None
    if not math.isfinite(constant):
        raise MeasureError(f"{path}: constant_db is not finite")
    made_from = calibration_bench(data)
    if made_from != bench:
        raise MeasureError(f"{path}: made from a {made_from} run, not from {bench}")
    return constant


def estimate(readings, temperature_c, simulated_gain_db, constant_db):
    raw, f0 = raw_estimate_db(readings, temperature_c)
    estimate_db = raw + constant_db
    return {"estimate_error_db": abs(estimate_db - simulated_gain_db), "estimate_signed_db": estimate_db - simulated_gain_db,
            "estimated_gain_db": estimate_db, "simulated_gain_db": simulated_gain_db, "combiner_f0_ghz": f0 / 1e9}


def test_mode(folder, temperature_c=None, constant_db=None, bench="test_mode"):
    folder = Path(folder)
    if temperature_c is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise MeasureError("SIGNOFF_TEMP is not set: the tester's temperature is unknown")
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
    if bench not in CALIBRATIONS:
        raise MeasureError(f"no test-mode bench {bench}")
    readings, drifts = readings_from_runs(folder)
    (folder / "readings.txt").write_text(f"* {bench} readings on TEST, volts (measure/testmode.py)\n" +
                                         "".join(f"{name} = {readings[name]:.9g}\n" for name in READINGS))
    gain = last_window(folder / "tm_gain.dat", "v(rfload)", (F_RF,))[F_RF] - IF_AVAILABLE_DBM
    constant = calibration_db(CALIBRATIONS[bench], bench) if constant_db is None else constant_db
    result = estimate(readings, temperature_c, gain, constant)
    result["settle_drift_pct"] = max(drifts.values())
    # The detector's own drop over the reference branch's (not an input of the estimate): device
    # mismatch and the LO's own squared term move it from 1.
    result["detector_to_reference"] = (readings["zero"] - readings["d49_off"]) / (readings["zero"] - readings["ref"])
    result.update({f"reading_{name}_v": value for name, value in readings.items()})
    result.update({f"drift_{name}_pct": value for name, value in drifts.items()})
    return result
