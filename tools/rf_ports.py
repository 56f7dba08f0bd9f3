import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from measure import MeasureError  # noqa: E402
from measure.figures import run_peak_vce  # noqa: E402
from records import (MAX_JOBS, VIEW, minutes, run_figures, run_folders, run_signoff, side_by_side,  # noqa: E402
                     source_state, write_block)

CONFIG = "records/rf_ports.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
DOCUMENT = "doc/characterisation.md"
GENERATOR = "tools/rf_ports.py"
PLOT = "doc/return_loss.png"
TOUCHSTONES = ("tabard_upmix_pads.s3p", "tabard_upmix_board.s3p", "if_differential.s1p", "rfout.s1p")
# The reference's measured output return loss: C. Meng, T.-H. Wu and M. Lin, "Compact 5.2-GHz
# GaInP/GaAs HBT Gilbert Upconverter Using Lumped Rat-Race Hybrid and Current Combiner".
REFERENCE_OUTPUT_RETURN_LOSS_DB = 23.0
VCE_LIMIT, VCE_BUDGET = 1.5, 1.45  # V: the specification's device-safety limit, the architecture's budget
SPEC_DRIVE = (0.0, -30.0)  # dBm available: LO, IF


def jobs_checked(jobs):
    if not 1 <= jobs <= MAX_JOBS:
        raise SystemExit(f"rf_ports: --jobs must be 1 to {MAX_JOBS}")
    return jobs


def record(name, arguments, jobs):
    """Runs `signoff sim ARGUMENTS` and keeps what the tables need in build/records/NAME.json."""
    out = ROOT / "build/records" / name
    commit = source_state()
    status, text, cpu, wall = run_signoff(arguments, ROOT / "build/records" / f"{name}.log")
    saved = {"arguments": arguments, "commit": commit, "status": status, "cpu_s": cpu, "wall_s": wall, "jobs": jobs}
    (ROOT / "build/records" / f"{name}.json").write_text(json.dumps(saved, indent=1) + "\n")
    return out, saved


def recorded(name):
    path = ROOT / "build/records" / f"{name}.json"
    if not path.is_file():
        raise SystemExit(f"rf_ports: no recorded run of {name} to write from")
    return ROOT / "build/records" / name, json.loads(path.read_text())


def run_line(saved):
    return (f"Run: `signoff sim {' '.join(saved['arguments'])}` at {saved['commit']}, {VIEW}; exit {saved['status']}; "
            f"{minutes(saved['cpu_s'])} CPU min in {minutes(saved['wall_s'])} min of wall time, {side_by_side(saved['jobs'])}.")


# S-PARAMETERS

def corner_folder(out, bench, corner):
    folders = [folder for folder in run_folders(out, bench) if folder.name == corner]
    return folders[0] if folders else None


def db_text(figures, name):
    return f"{figures[name]:.1f} dB" if name in figures else "none"


def band_text(figures, notes, prefix, unit):
    low, high = figures.get(f"{prefix}_band_low_{unit}"), figures.get(f"{prefix}_band_high_{unit}")
    if low is None or high is None:
        return notes.get(f"{prefix}_band", "no figure")
    scale = "MHz" if unit == "mhz" else "GHz"
    digits = 0 if unit == "mhz" else 2
    opened = notes.get(f"{prefix}_band_open", "")
    low_text = f"< {low:.{digits}f}" if "low" in opened else f"{low:.{digits}f}"
    high_text = f"> {high:.{digits}f}" if "high" in opened else f"{high:.{digits}f}"
    return f"{low_text} to {high_text} {scale}"


def copy_touchstones(folder, corner):
    """The run's Touchstone files into build/sparams/, named by corner."""
    target = ROOT / "build/sparams"
    target.mkdir(parents=True, exist_ok=True)
    for name in TOUCHSTONES:
        source = folder / name
        if not source.is_file():
            raise MeasureError(f"{source}: no such file")
        stem, suffix = name.rsplit(".", 1)
        shutil.copyfile(source, target / f"{stem}_{corner}.{suffix}")


def sparams_table(out, saved):
    lines = [run_line(saved), "",
             "The reference planes are the die's pads, with their 100 fF + 46 fF, and the board side of the "
             "bench's DC blocks (100 pF on IFP and IFN, 20 pF on RFOUT). The IF port is differential against "
             "100 ohm, RFOUT single-ended against 50 ohm. The AC analysis holds the LO source attached at 0 V, "
             "so the quad sits balanced. The last two columns of the RFOUT table check that against a transient "
             "with the LO on at 0 dBm and the IF off, in which a -30 dBm probe at 5.2 GHz is driven into RFOUT."]
    if_rows = ["| corner | \\|S11\\| at 300 MHz, pads | behind the DC blocks | return loss >= 10 dB, pads | "
               "behind the DC blocks |", "|---|---|---|---|---|"]
    rf_rows = ["| corner | \\|S22\\| at 5.2 GHz, pads | behind the DC block | return loss >= 10 dB, pads | "
               "behind the DC block | \\|S22\\| with the LO on, pads | behind the DC block |", "|---|---|---|---|---|---|---|"]
    failed = saved["status"] != 0
    worst_s22 = None
    for corner in CORNERS:
        folder = corner_folder(out, "sparams", corner)
        probe = corner_folder(out, "rfout_probe", corner)
        figures, notes = run_figures(folder) if folder else ({}, {})
        probed, _ = run_figures(probe) if probe else ({}, {})
        if "s11_db" not in figures or "s22_db" not in figures:
            failed = True
            if_rows.append(f"| {corner} | failed: no figure | | | |")
            rf_rows.append(f"| {corner} | failed: no figure | | | | | |")
            continue
        try:
            copy_touchstones(folder, corner)
        except MeasureError as error:
            failed = True
            notes["if_band"] = notes["rf_band"] = f"failed: {error}"
        failed |= "s22_db" not in probed
        worst_s22 = max(worst_s22 if worst_s22 is not None else -1e9, figures["s22_db"])
        if_rows.append(f"| {corner} | {db_text(figures, 's11_db')} | {db_text(figures, 's11_db_board')} | "
                       f"{band_text(figures, notes, 'if', 'mhz')} | {band_text(figures, notes, 'if_board', 'mhz')} |")
        rf_rows.append(f"| {corner} | {db_text(figures, 's22_db')} | {db_text(figures, 's22_db_board')} | "
                       f"{band_text(figures, notes, 'rf', 'ghz')} | {band_text(figures, notes, 'rf_board', 'ghz')} | "
                       f"{db_text(probed, 's22_db')} | {db_text(probed, 's22_db_board')} |")
    reference = (f"The reference upconverter's measured output return loss is {REFERENCE_OUTPUT_RETURN_LOSS_DB:g} dB "
                 f"(C. Meng, T.-H. Wu and M. Lin, \"Compact 5.2-GHz GaInP/GaAs HBT Gilbert Upconverter Using Lumped "
                 f"Rat-Race Hybrid and Current Combiner\").")
    if worst_s22 is not None:
        reference += (f" The worst return loss here is {-worst_s22:.1f} dB at the pads, "
                      f"{abs(REFERENCE_OUTPUT_RETURN_LOSS_DB + worst_s22):.1f} dB "
                      f"{'under' if worst_s22 > -REFERENCE_OUTPUT_RETURN_LOSS_DB else 'over'} it.")
    lines += ["", "IF input:", "", *if_rows, "", "RFOUT:", "", *rf_rows, "",
              "The sweep runs from 10 MHz to 12 GHz in 10 MHz steps, and an edge written with < or > is the sweep's end. "
              + reference, "",
              "Touchstone files of each corner (not committed) are in build/sparams/: tabard_upmix_pads_CORNER.s3p "
              "and tabard_upmix_board_CORNER.s3p (IFP, IFN, RFOUT, 50 ohm each), and at the pads "
              "if_differential_CORNER.s1p (100 ohm) and rfout_CORNER.s1p (50 ohm).", "",
              "![Return losses at tt](return_loss.png)", "",
              f"Return losses at tt from the run above (`signoff sim {' '.join(saved['arguments'])}` at "
              f"{saved['commit']}, {VIEW}), at the pads (solid) and behind the DC blocks (dashed), drawn by "
              f"`python3 {GENERATOR} plot` from build/sparams/."]
    return "\n".join(lines), failed


def plot_return_loss(corner="tt"):
    """The two return losses at one corner, at the pads and behind the DC blocks, from build/sparams/."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    import skrf

    paths = {plane: ROOT / "build/sparams" / f"tabard_upmix_{plane}_{corner}.s3p" for plane in ("pads", "board")}
    for path in paths.values():
        if not path.is_file():
            raise SystemExit(f"rf_ports: {path.relative_to(ROOT)} is missing (make sparams)")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100)
    for plane, style in (("pads", "-"), ("board", "--")):
        mixed = skrf.Network(str(paths[plane]))
        mixed.se2gmm(p=1)
        frequency = mixed.frequency.f
        label = "at the pads" if plane == "pads" else "behind the DC blocks"
        keep = (frequency >= 100e6) & (frequency <= 1e9)
        left.plot(frequency[keep] / 1e6, -20 * np.log10(np.abs(mixed.s[keep, 0, 0])), style, color="C0", label=label)
        keep = (frequency >= 4e9) & (frequency <= 6.5e9)
        right.plot(frequency[keep] / 1e9, -20 * np.log10(np.abs(mixed.s[keep, 2, 2])), style, color="C1", label=label)
    for axis, title, unit, marker in ((left, "IF input, differential, 100 ohm", "MHz", 300),
                                      (right, "RFOUT, 50 ohm", "GHz", 5.2)):
        axis.axhline(10, color="grey", linewidth=0.8)
        axis.axvline(marker, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel(f"frequency ({unit})", fontsize=9)
        axis.set_ylim(bottom=0)
        axis.tick_params(labelsize=8)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    right.axhline(REFERENCE_OUTPUT_RETURN_LOSS_DB, color="C3", linewidth=0.8, linestyle="-.")
    right.text(4.05, REFERENCE_OUTPUT_RETURN_LOSS_DB + 0.5, "reference upconverter, measured", fontsize=7, color="C3")
    left.set_ylabel("return loss (dB)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / PLOT)
    plt.close(figure)
    print(f"rf_ports: wrote {PLOT}")


def sparams(arguments):
    jobs = jobs_checked(arguments.jobs)
    if arguments.write_only:
        out, saved = recorded("rf_ports")
    else:
        out_name = "build/records/rf_ports"
        out, saved = record("rf_ports", [CONFIG, "sparams", "rfout_probe", "--corner", ",".join(CORNERS),
                                         "-j", str(jobs), "--out", out_name], jobs)
    table, failed = sparams_table(out, saved)
    write_block(DOCUMENT, "sparams", table, GENERATOR)
    if not failed:
        plot_return_loss()
    print(f"rf_ports: S-parameters {'FAILED' if failed else 'recorded'}, {minutes(saved['cpu_s'])} CPU min")
    return 1 if failed else 0


# OPERATING RANGE

def drive_points(first=(6.0, -10.0), step=3.0):
    """The drives tried after the first, in order: the LO down in steps to the specification's, then the IF."""
    lo, if_ = first
    points = [first]
    while lo - step >= SPEC_DRIVE[0]:
        lo -= step
        points.append((lo, if_))
    while if_ - step >= SPEC_DRIVE[1]:
        if_ -= step
        points.append((lo, if_))
    return points


def drive_name(lo, if_):
    return f"operating_range_lo_{lo:+g}_if_{if_:+g}"


def drive_run(lo, if_, write_only):
    """(out, saved) of one drive's run, or with write_only its last record (None if it has none)."""
    name = drive_name(lo, if_)
    if write_only:
        return recorded(name) if (ROOT / "build/records" / f"{name}.json").is_file() else None
    return record(name, [CONFIG, "vce_safety", "--corner", "fast_hot", "-j", "1", "--at", "vdd=2.65",
                         "--at", f"lo_dbm={lo:g}", "--at", f"if_dbm={if_:g}", "--out", f"build/records/{name}"], 1)


def drive_result(out, saved):
    folders = run_folders(out, "vce_safety")
    if len(folders) != 1:
        return {"fault": f"{len(folders)} run folders"}
    figures, notes = run_figures(folders[0])
    if "vce_peak_v" not in figures:
        return {"fault": f"no vce_peak_v (exit {saved['status']})"}
    try:
        volts, device, seconds, count = run_peak_vce(folders[0] / "vce_safety.dat", ROOT / "build/benches/hbt_probes.json")
    except MeasureError as error:
        return {"fault": str(error)}
    return {"volts": figures["vce_peak_v"], "device": device_text(notes.get("worst_device", device)), "ns": seconds * 1e9,
            "devices": count, "test_mode_seen": figures.get("test_mode_seen")}


def device_text(device):
    """The device with its drawn block (the probes list gm_core's extracted devices by block) and its nodes."""
    probes = json.loads((ROOT / "build/benches/hbt_probes.json").read_text())
    collector, emitter = probes["devices"].get(device, ("?", "?"))
    block = next((name for name in ("quad", "if_gm") if f'"{device}"' in json.dumps(probes.get(name, []))), "")
    words = ", ".join(word for word in (block, f"collector {collector}, emitter {emitter}") if word)
    return f"{device} ({words})"


def operating_range(arguments):
    jobs = jobs_checked(arguments.jobs)
    points = [SPEC_DRIVE] + drive_points()
    results, holding = {}, None

    def run_batch(batch):
        with ThreadPoolExecutor(max_workers=jobs) as workers:
            for point, run in zip(batch, workers.map(lambda p: drive_run(*p, arguments.write_only), batch)):
                if run is not None:
                    results[point] = (run[1], drive_result(*run))

    # The specification's drive first, as the reference, then the stress points in order, `jobs` at
    # a time, until one holds; last, the strongest LO at the IF that held.
    for start in range(0, len(points), jobs):
        run_batch(points[start:start + jobs])
        holding = next((point for point in points[start:start + jobs] if point in results and point != SPEC_DRIVE
                        and "fault" not in results[point][1] and results[point][1]["volts"] <= VCE_LIMIT), None)
        if holding:
            break
    if holding and holding[0] < drive_points()[0][0]:
        strongest = (drive_points()[0][0], holding[1])
        run_batch([strongest])
        points.append(strongest)
    lines = ["The device-safety bench (benches/vce_safety.sp) at fast_hot and VCC 2.65 V, with the IF and LO "
             "available powers raised: the peak Vce of every npn13G2 over the ramp, test mode entered and left, "
             f"and the IF and LO on from 3.000 us. {VIEW}. The limit is {VCE_LIMIT:g} V, the architecture's budget "
             f"{VCE_BUDGET:g} V. The first row is the specification's drive, for reference.", "",
             "| LO available | IF available | peak Vce | device | at | test mode seen | limit 1.5 V | budget 1.45 V | run |",
             "|---|---|---|---|---|---|---|---|---|"]
    failed = False
    for point in dict.fromkeys(points):
        if point not in results:
            continue
        saved, result = results[point]
        run = f"`signoff sim {' '.join(saved['arguments'])}` at {saved['commit']}, {minutes(saved['cpu_s'])} CPU min"
        if "fault" in result:
            failed = True
            lines.append(f"| {point[0]:+g} dBm | {point[1]:+g} dBm | failed: {result['fault']} | | | | | | {run} |")
            continue
        volts = result["volts"]
        lines.append(f"| {point[0]:+g} dBm | {point[1]:+g} dBm | {volts:.3f} V | {result['device']} | "
                     f"{result['ns'] / 1e3:.4f} us | {result['test_mode_seen']:g} | "
                     f"{'met' if volts <= VCE_LIMIT else 'exceeded'} | {'met' if volts <= VCE_BUDGET else 'exceeded'} | {run} |")
    first = drive_points()[0]
    lines.append("")
    if holding == first:
        lines.append(f"The limit holds at LO {first[0]:+g} dBm and IF {first[1]:+g} dBm available, so no lower drive was run.")
    elif holding:
        strongest = results.get((first[0], holding[1]))
        lines.append(f"The highest drive on the path that holds the limit is LO {holding[0]:+g} dBm with IF "
                     f"{holding[1]:+g} dBm available.")
        if strongest and "fault" not in strongest[1]:
            state = "holds" if strongest[1]["volts"] <= VCE_LIMIT else "does not hold"
            lines.append(f"At that IF the LO at {first[0]:+g} dBm {state} the limit ({strongest[1]['volts']:.3f} V).")
    else:
        failed = True
        lines.append("No drive tried holds the limit.")
    write_block(DOCUMENT, "operating_range", "\n".join(lines), GENERATOR)
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(
        prog="tools/rf_ports.py",
        description="The RF ports' S-parameters and the operating range through `signoff sim`, typed into "
                    "doc/characterisation.md. A run that fails or prints no figure fails the target.")
    parser.add_argument("target", choices=["sparams", "operating-range", "plot"])
    parser.add_argument("--jobs", type=int, default=2, help=f"runs side by side, at most {MAX_JOBS}")
    parser.add_argument("--write-only", action="store_true", help="run nothing: write the tables from the last recorded runs")
    arguments = parser.parse_args(argv[1:])
    if arguments.target == "plot":
        plot_return_loss()
        return 0
    return (sparams if arguments.target == "sparams" else operating_range)(arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
