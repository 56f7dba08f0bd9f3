"""The transistors' OIP3 and OP1dB at tt beside the model's, typed into doc/characterisation.md.

Usage: python3 tools/two_tone.py [--jobs N] [--write-only]

Three `signoff sim` runs at tt, gm_core extracted and the other cells schematic: the two-tone bench
(records/two_tone.toml) at three levels a tone, the conversion bench over IF levels for the output
power sweep, and the model bench, whose block runs then give the model's figures at the same
levels. A run that fails, or a figure that cannot be read, fails the record (exit 1).
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from records import (FIGURE, MAX_JOBS, VIEW, minutes, run_figures, run_folders, run_signoff,  # noqa: E402
                     side_by_side, source_state, write_block)
from model import blocks  # noqa: E402
from model.__main__ import read_blocks  # noqa: E402
from model.mixer import ModelError  # noqa: E402

OUT = ROOT / "build" / "records"
TONE_LEVELS = (-30, -25, -20)  # dBm available a tone
SWEEP_LEVELS = (-30, -20, -15, -12, -9, -6, -3, 0)  # dBm available, one tone
CORNER = "tt"
VDD, DVDD = "2.5", "1.2"  # the tt corner's supplies, for the model's block decks read back


def level_of(folder, name):
    match = re.search(rf"{name}_(-?[\d.]+)", folder.name)
    if not match:
        raise SystemExit(f"two_tone: cannot read the {name} of run folder {folder.name}")
    return float(match.group(1))


def command_figures(folder):
    figures = {}
    for line in (folder / "command.log").read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            figures[match.group(1)] = float(match.group(2))
    return figures


def readable_levels(tones):
    """The tone levels whose IM3 products both lie at least 10 dB over the lowest level's (the floor)."""
    levels = [level for level in TONE_LEVELS if "im3_low_dbm" in tones.get(float(level), {})]
    if len(levels) < 2:
        return []
    sides = ("im3_low_dbm", "im3_high_dbm")
    floor = {side: min(tones[float(level)][side] for level in levels) for side in sides}
    return [level for level in levels if all(tones[float(level)][side] >= floor[side] + 10 for side in sides)]


def compression_point(levels, outputs):
    """(input, output) dBm where the gain is 1 dB under the first level's, by linear interpolation."""
    small = outputs[0] - levels[0]
    for k in range(1, len(levels)):
        drop = small - (outputs[k] - levels[k])
        if drop >= 1:
            before = small - (outputs[k - 1] - levels[k - 1])
            share = (1 - before) / (drop - before)
            return (levels[k - 1] + share * (levels[k] - levels[k - 1]),
                    outputs[k - 1] + share * (outputs[k] - outputs[k - 1]))
    return None


def main(argv):
    parser = argparse.ArgumentParser(prog="tools/two_tone.py", description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--write-only", action="store_true", help="run nothing: write the table from the last runs")
    arguments = parser.parse_args(argv[1:])
    if not 1 <= arguments.jobs <= MAX_JOBS:
        raise SystemExit(f"two_tone: --jobs must be 1 to {MAX_JOBS}")
    stamp = OUT / "two_tone.json"
    if arguments.write_only:
        if not stamp.is_file():
            raise SystemExit("two_tone: no recorded run to write from (build/records/two_tone.json)")
        commit = json.loads(stamp.read_text())["commit"]
    else:
        commit = source_state()
    runs = {
        "two_tone": ["records/two_tone.toml", "two_tone", "--corner", CORNER, "--at",
                     "tone_dbm=" + ",".join(str(v) for v in TONE_LEVELS)],
        "power_sweep": ["signoff/tabard_upmix.toml", "conversion", "--corner", CORNER, "--at",
                        "if_dbm=" + ",".join(str(v) for v in SWEEP_LEVELS)],
        "two_tone_model": ["signoff/tabard_upmix.toml", "model", "--corner", CORNER],
    }
    status, cpu = {}, 0.0
    for name, words in runs.items():
        words += ["-j", str(arguments.jobs), "--out", f"build/records/{name}"]
        if arguments.write_only:
            status[name] = 0 if (OUT / name).is_dir() else 1
            continue
        status[name], _, seconds, _ = run_signoff(words, OUT / f"{name}.log")
        cpu += seconds
    failed = any(status.values())
    if not arguments.write_only:
        stamp.write_text(json.dumps({"commit": commit, "cpu_s": cpu}) + "\n")

    # transistors
    tones = {}
    for folder in run_folders(OUT / "two_tone", "two_tone"):
        figures, _ = run_figures(folder)
        tones[level_of(folder, "tone_dbm")] = figures
    sweep = {}
    for folder in run_folders(OUT / "power_sweep", "conversion"):
        figures, _ = run_figures(folder)
        if "rf_dbm" in figures:
            sweep[level_of(folder, "if_dbm")] = figures["rf_dbm"]

    # model, from the model bench's own block runs at tt
    model_folder = OUT / "two_tone_model" / "spec" / "model" / CORNER
    os.environ.setdefault("SIGNOFF_VDD", VDD)
    os.environ.setdefault("SIGNOFF_DVDD", DVDD)
    try:
        mixer, _, _ = read_blocks(model_folder, blocks.quad_devices())
        model_oip3 = {level: mixer.oip3_dbm(level) for level in TONE_LEVELS}
        model_sweep = {}
        for level in SWEEP_LEVELS:
            try:
                model_sweep[level] = mixer.output_dbm(level)
            except ModelError:
                model_sweep[level] = None  # beyond the model's block runs
        model_op1db = mixer.op1db_dbm()
        model_printed = command_figures(model_folder)
    except (ModelError, OSError) as error:
        print(f"two_tone: the model at {CORNER}: {error}", file=sys.stderr)
        return 1

    lines = [f"Runs at {commit}, {CORNER}, {VIEW}; {side_by_side(arguments.jobs)}"
             + ("" if arguments.write_only else f", {minutes(cpu)} CPU min") + ":",
             *(f"- `signoff sim {' '.join(words)}` (exit {status[name]})" for name, words in runs.items()), "",
             "Two tones at 275 and 325 MHz, each at the level given (available from the 100 ohm source); RF tones at "
             "5.175 and 5.225 GHz, IM3 at 5.125 and 5.275 GHz over a 40 ns window; OIP3 is the lower side's "
             "P + (P - P_IM3) / 2. The model's OIP3 is the same two-tone through its block curves.", "",
             "| level a tone | RF tones (transistors) | IM3 products (transistors) | OIP3, transistors | OIP3, model | difference |",
             "|---|---|---|---|---|---|"]
    differences = []
    third_order = readable_levels(tones)
    for level in TONE_LEVELS:
        figures = tones.get(float(level))
        if not figures or "oip3_dbm" not in figures:
            failed = True
            lines.append(f"| {level} dBm | failed: no figure | | | {model_oip3[level]:.2f} dBm | |")
            continue
        difference = model_oip3[level] - figures["oip3_dbm"]
        if level in third_order:
            differences.append(difference)
        reading = f"{figures['oip3_dbm']:.2f} dBm" + ("" if level in third_order else " (products at the floor)")
        lines.append(f"| {level} dBm | {figures['tone_low_dbm']:.2f} / {figures['tone_high_dbm']:.2f} dBm | "
                     f"{figures['im3_low_dbm']:.2f} / {figures['im3_high_dbm']:.2f} dBm | {reading} | "
                     f"{model_oip3[level]:.2f} dBm | {difference:+.2f} dB |")
    lines += ["", "One tone at 300 MHz, output power at 5.2 GHz against available IF power:", "",
              "| IF level | output, transistors | gain, transistors | output, model | gain, model |", "|---|---|---|---|---|"]
    levels = sorted(sweep)
    for level in SWEEP_LEVELS:
        model = (f"{model_sweep[level]:.2f} dBm | {model_sweep[level] - level:.2f} dB" if model_sweep[level] is not None
                 else "beyond the follower's RF run | ")
        if float(level) not in sweep:
            failed = True
            lines.append(f"| {level} dBm | failed: no figure | | {model} |")
            continue
        out = sweep[float(level)]
        lines.append(f"| {level} dBm | {out:.2f} dBm | {out - level:.2f} dB | {model} |")
    point = compression_point(levels, [sweep[v] for v in levels]) if len(levels) == len(SWEEP_LEVELS) else None
    lines += ["", f"OP1dB, transistors: {f'{point[1]:.2f} dBm (at {point[0]:.1f} dBm IF)' if point else 'not reached in the sweep'}; "
              f"model: {model_op1db:.2f} dBm. The model bench's own figures at {CORNER}: OIP3 {model_printed.get('oip3_dbm', math.nan):.2f} dBm, "
              f"OP1dB {model_printed.get('op1db_dbm', math.nan):.2f} dBm, gain {model_printed.get('gain_db', math.nan):.2f} dB "
              f"against the macro's {model_printed.get('macro_gain_db', math.nan):.2f} dB."]
    lines.append("A level's OIP3 is read only where both IM3 products lie at least 10 dB over the lowest level's, "
                 "which stay near the same level whatever the drive: the bench's floor.")
    if differences:
        lines.append(f"Largest OIP3 difference where the products are read, model less transistors: {max(differences, key=abs):+.2f} dB.")
    else:
        lines.append("No level put its products over the floor, so no OIP3 difference is stated.")
    write_block("doc/characterisation.md", "two_tone", "\n".join(lines), generator="tools/two_tone.py")
    print(f"two_tone: OIP3 differences {', '.join(f'{d:+.2f}' for d in differences)} dB; "
          f"OP1dB transistors {point[1] if point else 'none'}, model {model_op1db:.2f} dBm; {'FAILED' if failed else 'done'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
