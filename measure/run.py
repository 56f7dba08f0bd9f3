"""The command line of the measurements: `python3 -m measure BENCH [FOLDER]` prints the bench's
figures as 'name = value' lines (FOLDER defaults to $SIGNOFF_DIR, the run's folder)."""

import os
import sys
from pathlib import Path

from . import MeasureError
from .figures import BENCHES, SWEPT_BENCHES, ReadingRefused, powerup, vce_safety
from .testmode import test_mode


def show(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value:.6g}" if isinstance(value, (int, float)) else f"* {name}: {value}")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m measure BENCH [FOLDER]")
    bench, folder = argv[1], Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if bench in ("test_mode", "se_test_mode"):
            figures = test_mode(folder, bench=bench)
        elif bench in SWEPT_BENCHES:
            # The LO frequency comes from signoff's environment, set by `--at lo_freq=...`.
            if not os.environ.get("SIGNOFF_LO_FREQ"):
                raise MeasureError("no LO frequency: run this bench with --at lo_freq=F")
            try:
                lo_frequency = float(os.environ["SIGNOFF_LO_FREQ"])
            except ValueError:
                raise MeasureError(f"the LO frequency {os.environ['SIGNOFF_LO_FREQ']!r} is not a number") from None
            figures = SWEPT_BENCHES[bench](folder, lo_frequency)
        elif bench in ("vce_safety", "powerup"):
            probes = Path(os.environ.get("ROOT", ".")) / "build/benches/hbt_probes.json"
            figures = (vce_safety if bench == "vce_safety" else powerup)(folder, probes)
        elif bench in BENCHES:
            figures = BENCHES[bench](folder)
        else:
            raise MeasureError(f"no bench {bench}; the benches are {', '.join(sorted([*BENCHES, *SWEPT_BENCHES, 'vce_safety', 'powerup', 'test_mode', 'se_test_mode']))}")
    except MeasureError as error:
        if isinstance(error, ReadingRefused):
            print(show(error.figures))
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    print(show(figures))
    return 0
