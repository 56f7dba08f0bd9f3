"""Fixes the test-mode estimate's one calibration constant from a typical run of a test-mode bench.

Usage: python3 -m measure.calibrate_test_mode [--bench test_mode|se_test_mode] [--to FILE] [RUN_FOLDER]
RUN_FOLDER is the run that `signoff sim signoff/tabard_upmix.toml BENCH --corner tt --out OUT`
leaves in OUT/spec/BENCH/tt (default OUT: build/signoff/tabard_upmix.sim.BENCH). The constant is
the simulated gain minus the raw estimate there (27 C), so the estimate is exact at typical by
construction; every other corner tests it. Readings that have not settled to the settling rows' 2 %
of their change are refused, and so is a folder of another bench or corner. Writes the bench's
committed calibration (measure/test_mode_calibration.json for the differential LO macro,
measure/test_mode_calibration_se.json for the single-ended one) with the run's command and commit.
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

from . import MeasureError
from .tones import F_RF, IF_AVAILABLE_DBM, last_window
from .testmode import CALIBRATIONS, raw_estimate_db, readings_from_runs

DRIFT_LIMIT_PCT = 2.0  # the project's test_mode_settling and se_test_mode_settling rows

CONFIG = "signoff/tabard_upmix.toml"
TYPICAL = "tt"
TYPICAL_C = 27.0


def default_folder(bench):
    return Path(f"build/signoff/tabard_upmix.sim.{bench}/spec/{bench}/{TYPICAL}")


def run_command(folder, bench):
    """The `signoff sim` command that leaves a run in folder, which must be OUT/spec/BENCH/tt."""
    parts = folder.parts
    if len(parts) < 4 or parts[-3] != "spec" or parts[-2] != bench:
        raise MeasureError(f"{folder} is not a {bench} run folder (OUT/spec/{bench}/{TYPICAL})")
    if parts[-1] != TYPICAL:
        raise MeasureError(f"{folder} is a run at {parts[-1]}; the calibration is made at {TYPICAL}")
    return f"signoff sim {CONFIG} {bench} --corner {TYPICAL} --out {Path(*parts[:-3])}"


def source_commit():
    """The commit, and the tracked files changed since it that a run may read (documents and tests aside)."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode:
        raise MeasureError("no git commit to name the run by")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    changed = [line[3:] for line in status.stdout.splitlines() if line.strip()]
    changed = [name for name in changed if not name.startswith(("doc/", "tests/")) and Path(name).name not in
               {path.name for path in CALIBRATIONS.values()} and not (name.startswith("xschem/") and name.endswith((".sch", ".sym")))]
    return head.stdout.strip() + (f" with local changes to {', '.join(changed)}" if changed else "")


def calibrate(folder, bench, commit):
    """The calibration record of a typical run."""
    command = run_command(folder, bench)
    readings, drifts = readings_from_runs(folder)
    unsettled = {name: round(value, 3) for name, value in drifts.items() if value > DRIFT_LIMIT_PCT}
    if unsettled:
        raise MeasureError(f"readings not settled to {DRIFT_LIMIT_PCT} % of their change: {unsettled}")
    gain = last_window(folder / "tm_gain.dat", "v(rfload)", (F_RF,))[F_RF] - IF_AVAILABLE_DBM
    raw, f0 = raw_estimate_db(readings, TYPICAL_C)
    return {"generated_by": "python3 -m measure.calibrate_test_mode", "bench": bench, "command": command,
            "run": str(folder), "commit": commit, "corner": f"{TYPICAL} (extracted gm_core, {command})",
            "temperature_c": TYPICAL_C, "simulated_gain_db": round(gain, 4), "raw_estimate_db": round(raw, 4),
            "combiner_f0_ghz": round(f0 / 1e9, 4), "readings_v": readings,
            "drift_pct": {k: round(v, 4) for k, v in drifts.items()}, "constant_db": round(gain - raw, 4)}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.calibrate_test_mode")
    parser.add_argument("--bench", choices=sorted(CALIBRATIONS), default="test_mode")
    parser.add_argument("--to", type=Path, help="write here, not to the bench's committed calibration")
    parser.add_argument("folder", nargs="?", type=Path)
    arguments = parser.parse_args(argv[1:])
    folder = arguments.folder or default_folder(arguments.bench)
    try:
        record = calibrate(folder, arguments.bench, source_commit())
    except MeasureError as error:
        print(f"calibrate_test_mode: {error}", file=sys.stderr)
        return 1
    target = arguments.to or CALIBRATIONS[arguments.bench]
    target.write_text(json.dumps(record, indent=1) + "\n")
    print(f"constant_db = {record['constant_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
