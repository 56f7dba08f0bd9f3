"""The transistors' two-tone on both macros at three corners beside the model's, typed into doc/characterisation.md.

Usage: python3 tools/two_tone.py [--jobs N] [--write-only]

`signoff sim` runs, gm_core extracted and the other cells schematic: the two-tone benches of both
macros (records/two_tone.toml) at three levels a tone and three corners, the model bench at the
same corners, whose block runs then give the model's OIP3 at the same levels, and the conversion
bench over IF levels at tt for the output power sweep. A run that fails, or a figure that cannot
be read, fails the record (exit 1); a level whose IM3 products stand less than 10 dB over the
bench's floor is shown without an OIP3, as the bench refuses it.
"""

import argparse
import json
import math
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
CORNERS = ("tt", "slow_cold", "fast_hot")
TONE_LEVELS = (-25, -20, -15)  # dBm available a tone
SWEEP_LEVELS = (-30, -20, -15, -12, -9, -6, -3, 0)  # dBm available, one tone
SWEEP_CORNER = "tt"
MACROS = {"two_tone": "tabard_upmix", "se_two_tone": "tabard_upmix_se"}
AGREEMENT_DB = 1.0
RUN_NAME = re.compile(r"^(\w+?)_tone_dbm_(-?[\d.]+)$")


def tone_runs(out, bench):
    """{(corner, level): (figures, exit note)} of a two-tone bench's runs."""
    runs = {}
    for folder in run_folders(out, bench):
        match = RUN_NAME.match(folder.name)
        if not match:
            raise SystemExit(f"two_tone: cannot read the corner and level of run folder {folder.name}")
        figures, _ = run_figures(folder)
        runs[(match.group(1), float(match.group(2)))] = figures
    return runs


def sweep_runs(out):
    sweep = {}
    for folder in run_folders(out, "conversion"):
        match = re.search(r"if_dbm_(-?[\d.]+)$", folder.name)
        if not match:
            raise SystemExit(f"two_tone: cannot read the IF level of run folder {folder.name}")
        figures, _ = run_figures(folder)
        if "rf_dbm" in figures:
            sweep[float(match.group(1))] = figures["rf_dbm"]
    return sweep


def command_figures(folder):
    figures = {}
    for line in (folder / "command.log").read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            figures[match.group(1)] = float(match.group(2))
    return figures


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


def model_figures(folder):
    """The model at one corner from its bench's block runs: {level: OIP3}, its printed figures, and the Mixer."""
    mixer, _, _ = read_blocks(folder, blocks.quad_devices())
    return {level: mixer.oip3_dbm(level) for level in TONE_LEVELS}, command_figures(folder), mixer


def tone_row(corner, level, macro, figures, model_oip3):
    """(table row, difference or None, failed). A level without IM3 figures failed; one without an
    OIP3 was refused by the bench, its products too near the floor."""
    model = f"{model_oip3:.2f} dBm" if model_oip3 is not None else "failed"
    if not figures or "im3_over_floor_db" not in figures:
        return f"| {corner} | {level} dBm | {macro} | failed: no figure | | | | | {model} | |", None, True
    cells = (f"| {corner} | {level} dBm | {macro} | {figures['tone_low_dbm']:.2f} / {figures['tone_high_dbm']:.2f} dBm | "
             f"{figures['im3_low_dbm']:.2f} / {figures['im3_high_dbm']:.2f} dBm | {figures['floor_dbm']:.1f} dBm | "
             f"{figures['im3_over_floor_db']:.1f} dB |")
    if "oip3_dbm" not in figures:
        return f"{cells} refused: under 10 dB over the floor | {model} | |", None, False
    if model_oip3 is None:
        return f"{cells} {figures['oip3_dbm']:.2f} dBm | {model} | |", None, True
    difference = model_oip3 - figures["oip3_dbm"]
    return f"{cells} {figures['oip3_dbm']:.2f} dBm | {model} | {difference:+.2f} dB |", difference, False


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
        recorded = json.loads(stamp.read_text())
        commit, cpu, recorded_status = recorded["commit"], recorded["cpu_s"], recorded.get("status", {})
    else:
        commit, cpu = source_state(), 0.0
    corners = ",".join(CORNERS)
    levels = "tone_dbm=" + ",".join(str(v) for v in TONE_LEVELS)
    runs = {
        "two_tone": ["records/two_tone.toml", "two_tone", "--corner", corners, "--at", levels],
        "se_two_tone": ["records/two_tone.toml", "se_two_tone", "--corner", corners, "--at", levels],
        "two_tone_model": ["signoff/tabard_upmix.toml", "model", "--corner", corners],
        "power_sweep": ["signoff/tabard_upmix.toml", "conversion", "--corner", SWEEP_CORNER, "--at",
                        "if_dbm=" + ",".join(str(v) for v in SWEEP_LEVELS)],
    }
    status = {}
    for name, words in runs.items():
        words += ["-j", str(arguments.jobs), "--out", f"build/records/{name}"]
        if arguments.write_only:
            status[name] = recorded_status.get(name, "not recorded") if (OUT / name).is_dir() else "no run folder"
            continue
        # one invocation at a time, each with at most --jobs runs side by side
        status[name], _, seconds, _ = run_signoff(words, OUT / f"{name}.log")
        cpu += seconds
    if not arguments.write_only:
        stamp.write_text(json.dumps({"commit": commit, "cpu_s": cpu, "status": status}) + "\n")
    # a refused level makes its bench exit 1; the table shows it, so only the other runs' status fails the record
    failed = any(status[name] not in (0, "not recorded") for name in ("two_tone_model", "power_sweep"))

    # model, from the model bench's own block runs at each corner
    model_oip3, printed, mixers = {}, {}, {}
    for corner in CORNERS:
        try:
            model_oip3[corner], printed[corner], mixers[corner] = model_figures(OUT / "two_tone_model" / "spec" / "model" / corner)
        except (ModelError, OSError) as error:
            print(f"two_tone: the model at {corner}: {error}", file=sys.stderr)
            model_oip3[corner], printed[corner], mixers[corner] = {}, {}, None
            failed = True

    lines = [f"Runs at {commit}, {VIEW}; {side_by_side(arguments.jobs)}, {minutes(cpu)} CPU min:",
             *(f"- `signoff sim {' '.join(words)}` (exit {status[name]})" for name, words in runs.items()), "",
             "Two tones at 275 and 325 MHz, each at the level given (available from the 100 ohm source), LO 0 dBm; RF tones "
             "at 5.175 and 5.225 GHz, IM3 at 5.125 and 5.275 GHz, read from the run's own points on a 5 ps grid over a "
             "40 ns window (the same seven solver steps in every 5 ps, reltol 1e-5). The floor is the highest of the "
             "lines at 5.15, 5.20 and 5.25 GHz, where only products of tenth order and above fall. OIP3 is the lower side's P + (P - P_IM3) / 2, and the bench refuses "
             "it where either IM3 product stands less than 10 dB over the floor. The model's OIP3 is the same two-tone "
             "through its block curves at that corner; it is built from the differential macro's block runs, so the same "
             "model figure stands beside both macros (the single-ended macro's gain is about 0.2 dB under the "
             "differential's).", "",
             "| corner | level a tone | macro | RF tones | IM3 products | floor | IM3 over floor | OIP3, transistors "
             "| OIP3, model (differential blocks) | model less transistors |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    read, agreed = {bench: [] for bench in MACROS}, {bench: [] for bench in MACROS}
    for bench, macro in MACROS.items():
        tones = tone_runs(OUT / bench, bench)
        for corner in CORNERS:
            for level in TONE_LEVELS:
                row, difference, row_failed = tone_row(corner, level, macro, tones.get((corner, float(level))),
                                                       model_oip3[corner].get(level))
                lines.append(row)
                failed |= row_failed
                if difference is not None:
                    read[bench].append((corner, level, difference))
                    if abs(difference) <= AGREEMENT_DB:
                        agreed[bench].append((corner, level))

    lines += ["", "The model bench's own figures (OIP3 at -30, -20 and -15 dBm a tone, OP1dB, gain against the "
              "macro's, and the combiner run: its CN gain per ampere of the quad's input current at its lowest level "
              "against the chain's, and its compression at its top level, 0.9 of if_gm's largest current):", "",
              "| corner | OIP3 -30 / -20 / -15 dBm | OP1dB | gain, model / macro | combiner run | top level, compression |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        f = printed[corner]
        if not f:
            lines.append(f"| {corner} | failed | | | | |")
            continue
        lines.append(f"| {corner} | {f.get('oip3_dbm', math.nan):.2f} / {f.get('oip3_m20_dbm', math.nan):.2f} / "
                     f"{f.get('oip3_m15_dbm', math.nan):.2f} dBm | {f.get('op1db_dbm', math.nan):.2f} dBm | "
                     f"{f.get('gain_db', math.nan):.2f} / {f.get('macro_gain_db', math.nan):.2f} dB | "
                     f"{f.get('combiner_rf_ohm', math.nan):.1f} against {f.get('combiner_model_ohm', math.nan):.1f} ohm | "
                     f"{f.get('combiner_rf_top_ma', math.nan):.2f} mA, {f.get('combiner_rf_compression_db', math.nan):.2f} dB |")

    sweep = sweep_runs(OUT / "power_sweep")
    mixer = mixers.get(SWEEP_CORNER)
    lines += ["", f"One tone at 300 MHz at {SWEEP_CORNER}, output power at 5.2 GHz against available IF power:", "",
              "| IF level | output, transistors | gain, transistors | output, model | gain, model |", "|---|---|---|---|---|"]
    for level in SWEEP_LEVELS:
        model = "failed | "
        if mixer is not None:
            try:
                out = mixer.output_dbm(level)
                model = f"{out:.2f} dBm | {out - level:.2f} dB"
            except ModelError:
                model = "beyond the model's block runs | "
        if float(level) not in sweep:
            failed = True
            lines.append(f"| {level} dBm | failed: no figure | | {model} |")
            continue
        lines.append(f"| {level} dBm | {sweep[float(level)]:.2f} dBm | {sweep[float(level)] - level:.2f} dB | {model} |")
    levels_run = sorted(sweep)
    point = compression_point(levels_run, [sweep[v] for v in levels_run]) if len(levels_run) == len(SWEEP_LEVELS) else None
    model_op1db = printed.get(SWEEP_CORNER, {}).get("op1db_dbm", math.nan)
    lines += ["", f"OP1dB at {SWEEP_CORNER}, transistors: "
              f"{f'{point[1]:.2f} dBm (at {point[0]:.1f} dBm IF)' if point else 'not reached in the sweep'}; model: {model_op1db:.2f} dBm."]

    for bench, macro in MACROS.items():
        if not read[bench]:
            lines.append(f"{macro}: no level put both IM3 products 10 dB over the floor, so no OIP3 is compared.")
            continue
        worst = max(read[bench], key=lambda entry: abs(entry[2]))
        lines.append(f"{macro}: the IM3 products stand 10 dB over the floor at {len(read[bench])} of the "
                     f"{len(CORNERS) * len(TONE_LEVELS)} corner and level pairs; the model agrees within "
                     f"{AGREEMENT_DB:g} dB at {len(agreed[bench])} of them, the largest difference {worst[2]:+.2f} dB "
                     f"({worst[0]}, {worst[1]} dBm a tone).")
    write_block("doc/characterisation.md", "two_tone", "\n".join(lines), generator="tools/two_tone.py")
    summary = "; ".join(f"{MACROS[b]} {len(agreed[b])} of {len(read[b])} within {AGREEMENT_DB:g} dB" for b in MACROS)
    print(f"two_tone: {summary}; {'FAILED' if failed else 'done'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
