"""Fixes the test-mode estimate's one calibration constant from a typical test_mode run.

Usage: python3 -m measure.calibrate_test_mode [RUN_FOLDER]
RUN_FOLDER defaults to the folder that `signoff sim signoff/tabard_upmix.toml test_mode --corner tt`
leaves. The constant is the simulated gain minus the raw estimate there (27 C), so the estimate is
exact at typical by construction; every other corner tests it. Readings that have not settled to
the test_mode_settling row's 2 % of their change are refused. Writes measure/test_mode_calibration.json,
which is committed, with the run it came from.
"""

import json
import subprocess
import sys
from pathlib import Path

from . import MeasureError
from .figures import F_RF, IF_AVAILABLE_DBM, _last_window
from .testmode import CALIBRATION, raw_estimate_db, readings_from_runs

DRIFT_LIMIT_PCT = 2.0  # the project's test_mode_settling row

DEFAULT = "build/signoff/tabard_upmix.sim.test_mode/spec/test_mode/tt"
TYPICAL_C = 27.0


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else DEFAULT)
    try:
        readings, drifts = readings_from_runs(folder)
        unsettled = {name: round(value, 3) for name, value in drifts.items() if value > DRIFT_LIMIT_PCT}
        if unsettled:
            raise MeasureError(f"readings not settled to {DRIFT_LIMIT_PCT} % of their change: {unsettled}")
        gain = _last_window(folder / "tm_gain.dat", "v(rfload)", (F_RF,))[F_RF] - IF_AVAILABLE_DBM
        raw, f0 = raw_estimate_db(readings, TYPICAL_C)
    except MeasureError as error:
        print(f"calibrate_test_mode: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if commit.returncode:
        print("calibrate_test_mode: no git commit to name the run by", file=sys.stderr)
        return 1
    record = {"generated_by": "python3 -m measure.calibrate_test_mode", "run": str(folder), "commit": commit.stdout.strip(),
              "corner": "tt (extracted gm_core, signoff sim signoff/tabard_upmix.toml test_mode --corner tt)", "temperature_c": TYPICAL_C,
              "simulated_gain_db": round(gain, 4), "raw_estimate_db": round(raw, 4), "combiner_f0_ghz": round(f0 / 1e9, 4),
              "readings_v": readings, "drift_pct": {k: round(v, 4) for k, v in drifts.items()}, "constant_db": round(gain - raw, 4)}
    CALIBRATION.write_text(json.dumps(record, indent=1) + "\n")
    print(f"constant_db = {gain - raw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
