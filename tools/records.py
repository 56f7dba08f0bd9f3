import argparse
import json
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.figures import peak_vce, read_probes  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402

MAX_JOBS = 3
CROSSINGS_CONFIG = "records/crossings.toml"
POWERUP_CONFIG = "signoff/tabard_upmix.toml"
MISMATCH_CONFIG = "records/test_mode_mismatch.toml"
MAIN_CONFIG = "signoff/tabard_upmix.toml"
CROSSING_BENCHES = ("conversion", "stability", "supply_spur", "dvdd_absent", "vce_safety", "test_mode", "se_test_mode")
# The single-ended macro's test mode runs only where capacitance alone moves the combiner's centre
# furthest, since its 5.5 GHz reading lies near the combiner nodes' common-mode resonance.
CROSSINGS_OF = {"se_test_mode": ("tt_cap_wcs", "tt_cap_bcs")}
SIGNOFF_CORNERS = "tt,slow_cold,fast_hot"
# What the runs simulate: signoff/tabard_upmix.toml gives gm_core its layout key.
VIEW = "gm_core extracted, the other cells schematic"
ROW_LINE = re.compile(r"^row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
NOTE = re.compile(r"^\*\s*(\w+):\s*(.+)$")


# CONFIGURATIONS

def read_config(path):
    """The configuration with its includes, as one dict of lists for corner and spec."""
    data = tomllib.loads((ROOT / path).read_text())
    merged = {"corner": [], "spec": [], "bench": []}
    if "include" in data:
        for one in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            for key, values in read_config(one).items():
                merged[key] += values
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def own_corners(path):
    return tomllib.loads((ROOT / path).read_text()).get("corner", [])


def bench_rows(config, bench, corner=None):
    """The rows that judge a bench at a corner (a row with its own corner list holds only there)."""
    return [row for row in config["spec"] if row["figure"].split(".")[0] == bench
            and (corner is None or "corners" not in row or corner in row["corners"])]


def limit_text(row):
    words = []
    if "min" in row:
        words.append(f">= {row['min']:g}")
    if "max" in row:
        words.append(f"<= {row['max']:g}")
    return " and ".join(words) + (f" {row['unit']}" if row.get("unit") else "")


# RUNS

def source_state():
    """The commit the runs are made at, and the tracked files changed since (documents aside)."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise SystemExit("records: not a git tree, so the runs cannot name their commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip() and not line[3:].startswith("doc/")]
    return head.stdout.strip() + (f" with local changes to {', '.join(changed)}" if changed else "")


def run_signoff(arguments, log):
    """Runs `signoff sim ARGUMENTS`; returns (exit status, its output, CPU seconds, wall seconds).

    CPU seconds are the run's own and its children's (ngspice, the post scripts), from wait4.
    """
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(["signoff", "sim", *arguments], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, log.read_text(errors="replace"), usage.ru_utime + usage.ru_stime, time.monotonic() - start


def summary_lines(text, bench):
    """{label: summary} of signoff's lines 'BENCH CORNER ...: figures or fault'."""
    found = {}
    for line in text.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            label, _, rest = line.partition(": ")
            found[label[len(bench) + 1:]] = rest
    return found


def row_lines(text):
    """{row: (status, detail)} of signoff's verdict lines."""
    found = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            found[match.group(1)] = (match.group(2), match.group(4))
    return found


def run_figures(folder):
    """Figures ('name = number') and notes ('* name: text') that one run's deck and post printed."""
    figures, notes = {}, {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if match := FIGURE.match(line):
                figures[match.group(1)] = float(match.group(2))
            elif match := NOTE.match(line):
                notes[match.group(1)] = match.group(2).strip()
    return figures, notes


def run_folders(out, bench):
    folder = out / "spec" / bench
    return sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def seed_of(folder):
    match = re.search(r"(?:sample|seed)_?(\d+)$", folder.name)
    return int(match.group(1)) if match else None


def pool(jobs):
    if not 1 <= jobs <= MAX_JOBS:
        raise SystemExit(f"records: --jobs must be 1 to {MAX_JOBS}")
    return ThreadPoolExecutor(max_workers=jobs)


# DOCUMENTS

def write_block(document, name, text, generator="tools/records.py"):
    """Puts text between the document's markers for `name`, or at its end if it has none yet."""
    begin = f"<!-- begin {name}: generated by {generator}, do not edit by hand -->"
    end = f"<!-- end {name} -->"
    path = ROOT / document
    old = path.read_text() if path.is_file() else ""
    block = f"{begin}\n{text.rstrip()}\n{end}"
    if begin in old and end in old:
        new = old[:old.index(begin)] + block + old[old.index(end) + len(end):]
    else:
        new = old.rstrip() + ("\n\n" if old.strip() else "") + block + "\n"
    path.write_text(new)
    print(f"records: wrote the {name} table into {document}")


def number(value, digits=4):
    return f"{value:.{digits}g}" if isinstance(value, float) else str(value)


def side_by_side(jobs):
    return "one run at a time" if jobs == 1 else f"{jobs} runs side by side"


def minutes(seconds):
    return f"{seconds / 60:.1f}"


# CROSSINGS

def crossing_entries(config, corners, benches):
    """(corner, bench, vdd or None) of every run: each bench at each crossing, and the benches whose
    rows fix VCC once more at the crossing's own VCC."""
    entries = []
    for corner in corners:
        for bench in benches:
            if corner["name"] not in CROSSINGS_OF.get(bench, (corner["name"],)):
                continue
            entries.append((corner["name"], bench, None))
            fixed = {row.get("at", {}).get("vdd") for row in bench_rows(config, bench)} - {None}
            if fixed and corner["vdd"] not in fixed:
                entries.append((corner["name"], bench, corner["vdd"]))
    return entries


def crossing_folder(corner, bench, vdd):
    return ROOT / "build/crossings" / corner / (bench + (f"_vdd_{vdd:g}" if vdd is not None else ""))


def run_crossing(config, entry, commit):
    corner, bench, vdd = entry
    out = crossing_folder(corner, bench, vdd)
    arguments = [CROSSINGS_CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out.relative_to(ROOT))]
    arguments += ["--at", f"vdd={vdd:g}"] if vdd is not None else []
    status, text, cpu, wall = run_signoff(arguments, out.parent / f"{out.name}.log")
    summaries, verdicts = summary_lines(text, bench), row_lines(text)
    folders = run_folders(out, bench)
    figures, notes = run_figures(folders[0]) if len(folders) == 1 else ({}, {})
    summary = next(iter(summaries.values()), "") if len(summaries) == 1 else ""
    rows, fault = [], ""
    if len(summaries) != 1 or len(folders) != 1:
        fault = f"signoff printed {len(summaries)} summaries for {len(folders)} runs (exit {status})"
    elif "failed" in summary or "no line" in summary or "=none" in summary:
        fault = summary
    for row in bench_rows(config, bench, corner):
        state, detail = verdicts.get(row["name"], ("not measured", "no verdict line"))
        value = figures.get(row["figure"].split(".")[1])
        rows.append({"row": row["name"], "figure": row["figure"], "limit": limit_text(row), "value": value,
                     "state": state if value is not None or state == "not measured" else "not measured",
                     "detail": detail})
    if not rows:
        fault = fault or "no row judges this bench"
    if status and not fault and not any(row["state"] == "missed" for row in rows):
        fault = f"signoff exit {status} with no row missed (see {out.parent.name}/{out.name}.log)"
    if any(row["state"] == "not measured" for row in rows):
        fault = fault or "a row got no figure"
    command = "signoff sim " + " ".join(arguments)
    result = {"corner": corner, "bench": bench, "vdd": vdd, "command": command, "commit": commit, "exit": status,
              "cpu_s": cpu, "wall_s": wall, "rows": rows, "figures": figures, "notes": notes, "fault": fault}
    (out.parent / f"{out.name}.json").write_text(json.dumps(result, indent=1) + "\n")
    state = "FAILED" if fault else "missed" if any(r["state"] == "missed" for r in rows) else "met"
    print(f"records: {corner} {bench}{f' vdd={vdd:g}' if vdd else ''}: {state}, {cpu:.0f} CPU s", flush=True)
    return result


def corner_words(corner):
    parts = [f"{corner.get('process', 'tt')} MOS", f"hbt {corner.get('hbt', 'typ')}", f"res {corner.get('res', 'typ')}",
             f"cap {corner.get('cap', 'typ')}"]
    return ", ".join(parts)


def previous_entries(document, name):
    """{(crossing, bench, VCC): (table lines, figures line)} of the entries in the document's block,
    so that an entry with no run in build/crossings keeps its last recorded result."""
    path = ROOT / document
    text = path.read_text() if path.is_file() else ""
    begin, end = text.find(f"<!-- begin {name}:"), text.find(f"<!-- end {name} -->")
    found = {}
    if begin < 0 or end < 0:
        return found
    for line in text[begin:end].splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 9 and cells[3] and not cells[0].startswith(("crossing", "---")):
            found.setdefault(tuple(cells[:3]), ([], None))[0].append(line)
        elif len(cells) == 4 and not cells[0].startswith(("crossing", "---")):
            key = tuple(cells[:3])
            found[key] = (found.get(key, ([], None))[0], line)
    return found


def crossings_table(config, corners, entries, previous=None):
    previous = previous or {}
    lines = ["| crossing | MOS, HBT, res, cap | VCC | DVDD | temp |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner_words(corner)} | {corner['vdd']:g} V | "
                     f"{corner.get('params', {}).get('dvdd', 1.2):g} V | {corner['temp']:g} C |")
    lines += ["", f"| crossing | bench | VCC | row | figure ({VIEW}) | limit | state | CPU s | run |",
              "|---|---|---|---|---|---|---|---|---|"]
    others, total, failed = [], 0.0, 0
    vdd_of = {corner["name"]: corner["vdd"] for corner in corners}
    for corner, bench, vdd in entries:
        path = crossing_folder(corner, bench, vdd)
        result_file = path.parent / f"{path.name}.json"
        fixed = {row.get("at", {}).get("vdd") for row in bench_rows(config, bench)} - {None}
        supply = vdd if vdd is not None else (next(iter(fixed)) if fixed else vdd_of[corner])
        if not result_file.is_file():
            rows, figures = previous.get((corner, bench, f"{supply:g} V"), ([], None))
            if not rows:
                failed += 1
                lines.append(f"| {corner} | {bench} | {supply:g} V | | | | not run | | |")
                continue
            lines += rows
            states = [row.strip().strip("|").split("|")[6].strip() for row in rows]
            failed += any(state != "met" for state in states)
            total += float(rows[0].strip().strip("|").split("|")[7] or 0)
            others += [figures] if figures else []
            continue
        result = json.loads(result_file.read_text())
        total += result["cpu_s"]
        units = {row["name"]: row.get("unit", "") for row in bench_rows(config, bench)}
        run = f"`{result['command']}` at {result['commit']}"
        for index, row in enumerate(result["rows"] or [{"row": "", "figure": "", "limit": "", "value": None, "state": ""}]):
            state = row["state"] if not result["fault"] else f"failed: {result['fault']}"
            value = "" if row["value"] is None else f"{number(row['value'])} {units.get(row['row'], '')}".strip()
            lines.append(f"| {corner} | {bench} | {supply:g} V | {row['row']} | {value} | {row['limit']} | {state} | "
                         f"{result['cpu_s']:.0f} | {run if index == 0 else ''} |")
        failed += bool(result["fault"]) or any(row["state"] != "met" for row in result["rows"])
        shown = {name: value for name, value in result["figures"].items() if not name.startswith("reading_")}
        words = [f"{name} = {number(value)}" for name, value in shown.items()] + [f"{name}: {text}" for name, text in result["notes"].items()]
        others.append(f"| {corner} | {bench} | {supply:g} V | {', '.join(words)} |")
    lines += ["", f"CPU time of these runs: {minutes(total)} min.", "",
              f"| crossing | bench | VCC | every figure printed ({VIEW}) |", "|---|---|---|---|"] + others
    return "\n".join(lines), failed


def crossings(arguments):
    config = read_config(CROSSINGS_CONFIG)
    corners = own_corners(CROSSINGS_CONFIG)
    if arguments.corners:
        unknown = set(arguments.corners.split(",")) - {corner["name"] for corner in corners}
        if unknown:
            raise SystemExit(f"records: no crossing {', '.join(sorted(unknown))} in {CROSSINGS_CONFIG}")
    benches = arguments.benches.split(",") if arguments.benches else CROSSING_BENCHES
    if unknown := set(benches) - set(CROSSING_BENCHES):
        raise SystemExit(f"records: {', '.join(sorted(unknown))} is no crossing bench")
    everything = crossing_entries(config, corners, CROSSING_BENCHES)
    chosen = [entry for entry in everything if entry[1] in benches
              and (not arguments.corners or entry[0] in arguments.corners.split(","))]
    commit = source_state()
    # Longest benches first, so the last runs to finish are short.
    order = {bench: index for index, bench in enumerate(("se_test_mode", "test_mode", "vce_safety", "conversion", "supply_spur",
                                                         "dvdd_absent", "stability"))}
    chosen.sort(key=lambda entry: order[entry[1]])
    if not arguments.write_only:
        with pool(arguments.jobs) as workers:
            list(workers.map(lambda entry: run_crossing(config, entry, commit), chosen))
    table, failed = crossings_table(config, corners, everything, previous_entries("doc/crossings.md", "crossings"))
    write_block("doc/crossings.md", "crossings", table)
    print(f"records: {failed} of {len(everything)} crossing entries failed, missed or were not run")
    return 1 if failed else 0


def sampled_run(name, arguments_, jobs, write_only):
    """Runs one `signoff sim` of many samples, or with write_only takes the last one recorded.

    Returns (status, output, CPU s, wall s, commit, jobs, arguments); the record is build/records/NAME.json.
    """
    record = ROOT / "build/records" / f"{name}.json"
    log = ROOT / "build/records" / f"{name}.log"
    if write_only:
        if not record.is_file() or not log.is_file():
            raise SystemExit(f"records: no recorded run of {name} to write from")
        saved = json.loads(record.read_text())
        return (saved["status"], log.read_text(errors="replace"), saved["cpu_s"], saved["wall_s"], saved["commit"],
                saved["jobs"], saved["arguments"])
    if not 1 <= jobs <= MAX_JOBS:
        raise SystemExit(f"records: --jobs must be 1 to {MAX_JOBS}")
    commit = source_state()
    status, text, cpu, wall = run_signoff(arguments_, log)
    record.write_text(json.dumps({"arguments": arguments_, "commit": commit, "status": status, "cpu_s": cpu,
                                  "wall_s": wall, "jobs": jobs}, indent=1) + "\n")
    return status, text, cpu, wall, commit, jobs, arguments_


# ISOLATION AT THE CORNERS

def isolation_corners(arguments):
    out = ROOT / "build/records/isolation_corners"
    arguments_ = [MAIN_CONFIG, "isolation", "--corner", "slow_cold,fast_hot", "-j", str(arguments.jobs),
                  "--out", str(out.relative_to(ROOT))]
    status, text, cpu, wall, commit, jobs, arguments_ = sampled_run("isolation_corners", arguments_, arguments.jobs, arguments.write_only)
    verdict = row_lines(text).get("lo_rf_isolation")
    samples = {}
    for folder in run_folders(out, "isolation"):
        corner = "slow_cold" if folder.name.startswith("slow_cold") else "fast_hot" if folder.name.startswith("fast_hot") else None
        figures, _ = run_figures(folder)
        samples.setdefault(corner, {})[seed_of(folder)] = figures
    lines = [f"Run: `signoff sim {' '.join(arguments_)}` at {commit}, {VIEW}; exit {status}; "
             f"{minutes(cpu)} CPU min in {minutes(wall)} min of wall time, {side_by_side(jobs)}.", ""]
    failed = status != 0 or verdict is None or verdict[0] != "met"
    lines.append(f"signoff's verdict on lo_rf_isolation (at least 30 dB, every sample): "
                 f"{verdict[0] + ', ' + verdict[1] if verdict else 'none printed'}.")
    lines += ["", "| corner | samples | worst isolation | median | best | architecture budget | if_gm offset rms |",
              "|---|---|---|---|---|---|---|"]
    for corner in ("slow_cold", "fast_hot"):
        found = samples.get(corner, {})
        isolations = [f["lo_rf_isolation_db"] for f in found.values() if "lo_rf_isolation_db" in f]
        offsets = [f["ifgm_offset_ua"] for f in found.values() if "ifgm_offset_ua" in f]
        if len(isolations) != 24 or len(offsets) != 24:
            failed = True
            lines.append(f"| {corner} | {len(isolations)} of 24 with a figure | failed | | | | |")
            continue
        rms = (sum(o * o for o in offsets) / len(offsets)) ** 0.5
        lines.append(f"| {corner} | 24 | {min(isolations):.2f} dB | {statistics.median(isolations):.2f} dB | "
                     f"{max(isolations):.2f} dB | 33 dB: {'met' if min(isolations) >= 33 else 'missed'} | {rms:.1f} uA |")
    seeds = sorted({seed for found in samples.values() for seed in found if seed is not None})
    lines += ["", "| sample | slow_cold isolation | slow_cold if_gm offset | fast_hot isolation | fast_hot if_gm offset |",
              "|---|---|---|---|---|"]
    for seed in seeds:
        cells = []
        for corner in ("slow_cold", "fast_hot"):
            figures = samples.get(corner, {}).get(seed, {})
            cells += [f"{figures['lo_rf_isolation_db']:.2f} dB" if "lo_rf_isolation_db" in figures else "none",
                      f"{figures['ifgm_offset_ua']:+.1f} uA" if "ifgm_offset_ua" in figures else "none"]
        lines.append(f"| {seed} | " + " | ".join(cells) + " |")
    write_block("doc/mismatch.md", "isolation_corners", "\n".join(lines))
    print(f"records: isolation at slow_cold and fast_hot: {'FAILED or missed' if failed else 'met'}, {minutes(cpu)} CPU min")
    return 1 if failed else 0


# POWER-UP

def block_of(device):
    return device.rsplit(".", 1)[0].removeprefix("xdut.") or "top"


def block_peaks(folder, probes):
    """{block: (volts, device, ns)}: the highest Vce in each block of the macro over one run."""
    devices = read_probes(probes)
    data = read_wrdata(folder / "powerup.dat")
    def vector(node):
        return f"v({node})" if f"v({node})" in data or node not in data else node

    groups = {}
    for name, (collector, emitter) in devices.items():
        groups.setdefault(block_of(name), {})[name] = (vector(collector), vector(emitter))
    peaks = {}
    for block, pairs in groups.items():
        volts, device = peak_vce(data, pairs)
        collector, emitter = pairs[device]
        index = int((data[collector] - data[emitter]).argmax())
        peaks[block] = (volts, device, data["time"][index] * 1e9)
    return peaks


POWERUP_ROWS = ("vce_peak_powerup", "vce_peak_power_cycle", "vce_peak_power_cycle_ff_cold")
POWERUP_RUNS = 10
RUN_SETTING = re.compile(r"_(cycle|off|ramp|temp|vdd)_([-+0-9.e]+)")


def powerup_case(folder):
    """(corner, settings) of one power-up run, from its folder's name (tt_cycle_1.0_ramp_1e-08_vdd_2.65)."""
    corners = sorted(SIGNOFF_CORNERS.split(","), key=len, reverse=True)
    corner = next((name for name in corners if folder.name.startswith(name + "_")), None)
    if corner is None:
        raise MeasureError(f"{folder.name}: no corner of {SIGNOFF_CORNERS} in the run's name")
    settings = {key: float(value) for key, value in RUN_SETTING.findall(folder.name[len(corner):])}
    if "ramp" not in settings:
        raise MeasureError(f"{folder.name}: no ramp in the run's name")
    return corner, settings


def powerup_label(settings):
    ramp = f"{settings['ramp'] * 1e9:g} ns"
    # the deck's default dropout is 0.5 us
    label = f"dropout of {settings.get('off', 0.5e-6) * 1e6:g} us, back in {ramp}" if settings.get("cycle") else f"{ramp} ramp"
    return label + (f", {settings['temp']:g} C" if "temp" in settings else "")


def powerup(arguments):
    out = ROOT / "build/records/powerup"
    arguments_ = [POWERUP_CONFIG, "powerup", "-j", str(arguments.jobs), "--out", str(out.relative_to(ROOT))]
    status, text, cpu, wall, commit, jobs, arguments_ = sampled_run("powerup", arguments_, arguments.jobs, arguments.write_only)
    verdicts = row_lines(text)
    lines = [f"Run: `signoff sim {' '.join(arguments_)}` at {commit}, {VIEW}; exit {status}; "
             f"{minutes(cpu)} CPU min in {minutes(wall)} min of wall time, {side_by_side(jobs)}.", ""]
    for row in POWERUP_ROWS:
        verdict = verdicts.get(row)
        lines.append(f"- signoff's verdict on {row} (at most 1.5 V): {verdict[0] + ', ' + verdict[1] if verdict else 'none printed'}.")
    lines += ["", "| corner | case | peak Vce | device | at | highest Vce in each block (over 1.5 V) |", "|---|---|---|---|---|---|"]
    failed = status != 0 or any(row not in verdicts or verdicts[row][0] != "met" for row in POWERUP_ROWS)
    corner_order = SIGNOFF_CORNERS.split(",")
    cases = []
    for folder in run_folders(out, "powerup"):
        try:
            corner, settings = powerup_case(folder)
        except MeasureError as error:
            lines.append(f"| ? | {folder.name} | failed: {error} | | | |")
            failed = True
            continue
        cases.append(((corner_order.index(corner), settings.get("cycle", 0), "temp" in settings, settings["ramp"]), corner, settings, folder))
    failed = failed or len(cases) != POWERUP_RUNS
    probes = ROOT / "build/benches/hbt_probes.json"
    for _, corner, settings, folder in sorted(cases, key=lambda case: case[0]):
        figures, notes = run_figures(folder)
        if "vce_peak_v" not in figures:
            lines.append(f"| {corner} | {powerup_label(settings)} | failed: no figure | | | |")
            failed = True
            continue
        try:
            peaks = block_peaks(folder, probes)
            over = [f"{block} {volts:.2f} V ({device.rsplit('.', 1)[1]}, {ns:.0f} ns)"
                    for block, (volts, device, ns) in sorted(peaks.items(), key=lambda item: -item[1][0]) if volts > 1.5]
        except MeasureError as error:
            over, failed = [f"failed: {error}"], True
        lines.append(f"| {corner} | {powerup_label(settings)} | {figures['vce_peak_v']:.3f} V | "
                     f"{notes.get('worst_device', '?')} | {figures.get('peak_time_ns', float('nan')):.1f} ns | "
                     f"{'; '.join(over) or 'none'} |")
    write_block("doc/crossings.md", "powerup", "\n".join(lines))
    print(f"records: power-up: {'FAILED or missed' if failed else 'met'}, {minutes(cpu)} CPU min")
    return 1 if failed else 0


# TEST MODE UNDER MISMATCH

MISMATCH_SAMPLES = 24
# Each macro's test-mode bench, the row that judges it under mismatch and its committed calibration.
MISMATCH_BENCHES = {"test_mode": ("test_mode_error_mismatch", "measure/test_mode_calibration.json"),
                    "se_test_mode": ("se_test_mode_error_mismatch", "measure/test_mode_calibration_se.json")}
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR)\b:?\s*(.*)$")


def run_errors(folder):
    """The distinct ngspice error lines of one run, in order, for a run that printed no figure."""
    path = folder / "run.log"
    if not path.is_file():
        return ["no run.log"]
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if (match := NGSPICE_ERROR.match(line)) and match.group(2).strip() not in found:
            found.append(match.group(2).strip())
    return found or ["no figure and no ngspice error (see the run's post.log)"]


def mismatch_table(bench, folders, verdict, constant_db):
    """The lines of one macro's table and (failed, worst error, seeds with a figure, missed seeds)."""
    row = MISMATCH_BENCHES[bench][0]
    lines = [f"### {bench}", "",
             f"Committed calibration constant {constant_db:.3f} dB. signoff's verdict on {row} (at most 1.5 dB, "
             f"every sample): {verdict[0] + ', ' + verdict[1] if verdict else 'none printed'}.", "",
             "| run | estimate error | signed | estimated gain | simulated gain | combiner centre | detector drop / reference drop |",
             "|---|---|---|---|---|---|---|"]
    failed = verdict is None or verdict[0] != "met"
    errors, misses = {}, {}
    for folder in sorted(folders, key=lambda path: (seed_of(path) or 0)):
        figures, _ = run_figures(folder)
        seed = seed_of(folder)
        name = f"sample {seed}" if seed is not None else "nominal (no mismatch)"
        if "estimate_error_db" not in figures:
            failed = True
            reason = "; ".join(run_errors(folder))
            if seed is not None:
                misses[seed] = reason
            lines.append(f"| {name} | miss: {reason} | | | | | |")
            continue
        if seed is not None:
            errors[seed] = figures["estimate_error_db"]
        lines.append(f"| {name} | {figures['estimate_error_db']:.3f} dB | {figures['estimate_signed_db']:+.3f} dB | "
                     f"{figures['estimated_gain_db']:.2f} dB | {figures['simulated_gain_db']:.2f} dB | "
                     f"{figures['combiner_f0_ghz']:.3f} GHz | {figures.get('detector_to_reference', float('nan')):.3f} |")
    drawn = set(errors) | set(misses)
    if drawn != set(range(1, MISMATCH_SAMPLES + 1)):
        failed = True
    worst = max(errors.values()) if errors else None
    missed = ", ".join(f"sample {seed}" for seed in sorted(misses)) or "none"
    lines += ["", f"{bench}: worst estimate error {f'{worst:.3f} dB' if worst is not None else 'none'} (limit 1.5 dB) over "
              f"{len(errors)} of {MISMATCH_SAMPLES} mismatch samples run; missed: {missed}.", ""]
    return lines, failed, worst, len(errors), sorted(misses)


def test_mode_mismatch(arguments):
    """Each macro's seeds are one `signoff sim` of their own, so that one macro can be rerun (--benches)
    while the other keeps its last recorded run; the document's block always holds both."""
    chosen = arguments.benches.split(",") if arguments.benches else list(MISMATCH_BENCHES)
    unknown = [bench for bench in chosen if bench not in MISMATCH_BENCHES]
    if unknown:
        raise SystemExit(f"records: {', '.join(unknown)}: not a test-mode mismatch bench ({', '.join(MISMATCH_BENCHES)})")
    lines, failed, summary, cpu = [], False, [], 0.0
    for bench in MISMATCH_BENCHES:
        out = ROOT / "build/records" / f"test_mode_mismatch_{bench}"
        arguments_ = [MISMATCH_CONFIG, bench, "--corner", "tt", "--samples", str(MISMATCH_SAMPLES), "-j", str(arguments.jobs),
                      "--out", str(out.relative_to(ROOT))]
        write_only = arguments.write_only or bench not in chosen
        try:
            status, text, seconds, wall, commit, jobs, arguments_ = sampled_run(f"test_mode_mismatch_{bench}", arguments_,
                                                                              arguments.jobs, write_only)
        except SystemExit as error:
            failed = True
            lines += [f"### {bench}", "", f"Not run: {error}.", ""]
            summary.append(f"{bench} not run")
            continue
        cpu += 0 if write_only else seconds
        row, calibration = MISMATCH_BENCHES[bench]
        constant = json.loads((ROOT / calibration).read_text())["constant_db"]
        table, bench_failed, worst, count, misses = mismatch_table(bench, run_folders(out, bench), row_lines(text).get(row), constant)
        lines += table[:2] + [f"Run: `signoff sim {' '.join(arguments_)}` at {commit}, {VIEW}; exit {status}; "
                              f"{minutes(seconds)} CPU min in {minutes(wall)} min of wall time, {side_by_side(jobs)}.", ""] + table[2:]
        failed |= status != 0 or bench_failed
        summary.append(f"{bench} worst {f'{worst:.3f} dB' if worst is not None else 'none'}, {count} of {MISMATCH_SAMPLES} seeds run, "
                       f"{len(misses)} missed{' (' + ', '.join(map(str, misses)) + ')' if misses else ''}")
    write_block("doc/mismatch.md", "test_mode_mismatch", "\n".join(lines).rstrip())
    print(f"records: test mode under mismatch: {'; '.join(summary)}; {'FAILED or missed' if failed else 'met'}, {minutes(cpu)} CPU min")
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(
        prog="tools/records.py",
        description="Recorded runs outside CI through `signoff sim`, typed into doc/crossings.md and doc/mismatch.md. "
                    "signoff judges every row; a run that fails or whose row gets no figure is a failed entry. "
                    "Exits 1 if any entry failed or missed its row.")
    parser.add_argument("target", choices=["crossings", "isolation-corners", "powerup", "test-mode-mismatch"])
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs side by side, at most {MAX_JOBS}")
    parser.add_argument("--corners", help="crossings only: these crossings")
    parser.add_argument("--benches", help="crossings and test-mode-mismatch only: these benches")
    parser.add_argument("--write-only", action="store_true", help="run nothing: write the tables from the last recorded runs")
    arguments = parser.parse_args(argv[1:])
    target = {"crossings": crossings, "isolation-corners": isolation_corners, "powerup": powerup,
              "test-mode-mismatch": test_mode_mismatch}[arguments.target]
    return target(arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
