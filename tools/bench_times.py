"""Prints the wall time of each bench run that `signoff run` left under a folder, and their sum.

Usage: python3 tools/bench_times.py build/signoff/CONFIG_NAME
A run's time is taken from its files: from the moment its command file (run.log.cmd) was written
(command.log.cmd for a command bench)
to the last change of any file in its folder (the post's log, last). The times overlap when
signoff runs benches side by side, so the sum is CPU-side work, not the run's length.
"""
import sys
from collections import defaultdict
from pathlib import Path


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    starts = sorted(list(spec.glob("*/*/run.log.cmd")) + list(spec.glob("*/*/command.log.cmd")))
    if not starts:
        print(f"bench_times: no bench runs under {spec}", file=sys.stderr)
        return 1
    per_bench = defaultdict(list)
    for cmd in starts:
        folder = cmd.parent
        end = max(f.stat().st_mtime for f in folder.iterdir() if f.is_file())
        per_bench[folder.parent.name].append((folder.name, end - cmd.stat().st_mtime))
    total = 0.0
    print("bench times (wall seconds a run, from its files' times):")
    for bench in sorted(per_bench):
        runs = per_bench[bench]
        seconds = sum(s for _, s in runs)
        total += seconds
        longest = max(runs, key=lambda r: r[1])
        print(f"  {bench:12s} {len(runs):3d} runs {seconds:8.1f} s in all, longest {longest[1]:7.1f} s ({longest[0]})")
    print(f"  {'sum':12s} {sum(len(r) for r in per_bench.values()):3d} runs {total:8.1f} s (runs overlap)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
