import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.figures import BALUN_PERIODS  # noqa: E402
from measure.tones import F_IF, WINDOW  # noqa: E402
from measure.waves import line_spectrum, read_wrdata, window  # noqa: E402
from tools.records import (MAIN_CONFIG, MAX_JOBS, VIEW, minutes, row_lines, run_figures,  # noqa: E402
                           run_folders, sampled_run, side_by_side, write_block)

CONFIG = "records/characterisation.toml"
DOCUMENT = "doc/characterisation.md"
GENERATOR = "tools/characterise.py"
CORNERS = ("tt", "slow_cold", "fast_hot")
LO_FREQUENCIES = tuple(round(4.5e9 + step * 0.1e9) for step in range(9))  # RF 4.8 to 5.6 GHz
LO_POWERS = (-6, -3, 0, 3, 6)  # dBm available
BALUN_FREQUENCIES = tuple(round(4.4e9 + step * 0.1e9) for step in range(13))  # 4.4 to 5.6 GHz
IMBALANCE_MAX_DB, PHASE_ERROR_MAX_DEG, RETURN_LOSS_MIN_DB = 0.5, 5.0, 10.0  # the single-ended macro's rows
SPECTRUM_TOP = 20e9
GAIN_MIN_DB = 0.0  # the conversion gain row
ESTIMATE_LIMIT_DB = 1.5  # the test-mode row
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "fast_hot": "tab:red"}
FIGURE_SIZE = (6.4, 4.2)  # inches at 100 dpi: 640 x 420 px


# RUNS

def sweep_points(out, bench, parameter):
    """{(corner, value): (figures, notes, folder)} of a sweep's runs, from its folder names."""
    points = {}
    for folder in run_folders(out, bench):
        corner, separator, value = folder.name.partition(f"_{parameter}_")
        if not separator:
            raise SystemExit(f"characterise: run folder {folder.name} names no {parameter}")
        figures, notes = run_figures(folder)
        points[(corner, float(value))] = (figures, notes, folder)
    return points


def run_line(arguments, status, cpu, wall, commit, jobs):
    return (f"Run: `signoff sim {' '.join(arguments)}` at {commit}, {VIEW}; exit {status}; "
            f"{minutes(cpu)} CPU min in {minutes(wall)} min of wall time, {side_by_side(jobs)}.")


def words(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


def caption(path, title, runs):
    """The plot's image line and its caption, naming the runs it was drawn from."""
    return f"\n![{title}]({Path(path).name})\n\n*{title}: drawn by {GENERATOR} from {runs}, {VIEW}.*"


def plot(path, draw, rows=1, size=FIGURE_SIZE, colours=None):
    """Draws one plot, or `rows` plots over a shared frequency axis (draw gets them as a list), in
    a palette of `colours` if given."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=size, dpi=100, sharex=True)
    draw(axes if rows == 1 else list(axes))
    for one in [axes] if rows == 1 else axes:
        one.grid(True, linewidth=0.4, alpha=0.6)
    figure.tight_layout()
    figure.savefig(ROOT / path, dpi=100)
    plt.close(figure)
    if colours:
        from PIL import Image

        with Image.open(ROOT / path) as image:
            reduced = image.convert("RGB").quantize(colors=colours, method=Image.Quantize.MEDIANCUT)
        reduced.save(ROOT / path, optimize=True)
    print(f"characterise: drew {path}")


# GAIN ACROSS RF FREQUENCY

def lo_sweep(name, bench, lo_frequencies, arguments):
    """One `signoff sim` of a bench over the LO frequencies at the chosen corners (or its last record):
    (status, cpu, wall, commit, jobs, command, corners, points)."""
    out = ROOT / "build/characterisation" / name
    corners = arguments.corners.split(",") if arguments.corners else list(CORNERS)
    frequencies = ",".join(f"{f:.4g}" for f in lo_frequencies)
    command = [CONFIG, bench, "--corner", ",".join(corners), "--at", f"lo_freq={frequencies}",
               "-j", str(arguments.jobs), "--out", str(out.relative_to(ROOT))]
    status, _, cpu, wall, commit, jobs, command = sampled_run(name, command, arguments.jobs, arguments.write_only)
    corners = command[command.index("--corner") + 1].split(",")
    return status, cpu, wall, commit, jobs, command, corners, sweep_points(out, bench, "lo_freq")


def gain_frequency(arguments):
    status, cpu, wall, commit, jobs, command, corners, points = lo_sweep(
        "gain_vs_rf_frequency", "conversion_swept", LO_FREQUENCIES, arguments)
    failed = status != 0
    lines = [run_line(command, status, cpu, wall, commit, jobs), "",
             "The LO moves from 4.5 to 5.3 GHz with the IF fixed at 300 MHz (-30 dBm available) and the LO at "
             "0 dBm available, so the wanted upper sideband runs from 4.8 to 5.6 GHz. Gain is the RF power "
             "into 50 ohm over the available IF power.", "",
             "| RF | LO | " + " | ".join(f"gain {corner}" for corner in corners) + " | " +
             " | ".join(f"LO leak {corner}" for corner in corners) + " |",
             "|---|---|" + "---|" * (2 * len(corners))]
    curves = {corner: [] for corner in corners}
    for lo in LO_FREQUENCIES:
        gains, leaks = [], []
        for corner in corners:
            figures, _, _ = points.get((corner, float(lo)), ({}, {}, None))
            if "gain_db" not in figures or abs(figures.get("rf_ghz", 0) - (lo + F_IF) / 1e9) > 1e-6:
                failed = True
                gains.append("failed")
                leaks.append("")
                continue
            gains.append(f"{figures['gain_db']:.2f} dB")
            leaks.append(f"{figures['lo_leak_dbm']:.1f} dBm")
            curves[corner].append(((lo + F_IF) / 1e9, figures["gain_db"]))
        lines.append(f"| {(lo + F_IF) / 1e9:.1f} GHz | {lo / 1e9:.1f} GHz | " + " | ".join(gains + leaks) + " |")
    summary = []
    for corner, curve in curves.items():
        if not curve:
            continue
        best = max(curve, key=lambda point: point[1])
        worst = min(curve, key=lambda point: point[1])
        above = [f for f, gain in curve if gain >= best[1] - 3]
        ends = [word for word, cut in (("lower", min(above) <= curve[0][0]), ("upper", max(above) >= curve[-1][0])) if cut]
        edge = f" (cut by the sweep's {' and '.join(ends)} end)" if ends else ""
        summary.append(f"- {corner}: highest gain {best[1]:.2f} dB at {best[0]:.1f} GHz, lowest {worst[1]:.2f} dB at "
                       f"{worst[0]:.1f} GHz. The points within 3 dB of the highest run from {min(above):.1f} to "
                       f"{max(above):.1f} GHz{edge}.")
    lines += [""] + summary
    lines.append(caption("doc/gain_vs_rf_frequency.png", "Conversion gain across RF frequency",
                         f"`signoff sim {' '.join(command)}` at {commit}"))
    write_block(DOCUMENT, "gain_vs_rf_frequency", "\n".join(lines), GENERATOR)

    def draw(axes):
        for corner, curve in curves.items():
            if curve:
                axes.plot(*zip(*curve), marker="o", markersize=3, color=COLOURS.get(corner), label=corner)
        axes.axhline(GAIN_MIN_DB, color="black", linewidth=0.8, linestyle="--", label="0 dB limit at 5.2 GHz")
        axes.axvline(5.2, color="grey", linewidth=0.8, linestyle=":")
        axes.set_xlabel("RF frequency (GHz), LO = RF - 300 MHz")
        axes.set_ylabel("conversion gain (dB)")
        axes.set_title("Conversion gain across RF frequency (LO 0 dBm, IF -30 dBm)", fontsize=10)
        axes.legend(fontsize=8)

    plot("doc/gain_vs_rf_frequency.png", draw)
    print(f"characterise: gain across RF frequency: {'FAILED' if failed else 'done'}, {minutes(cpu)} CPU min")
    return 1 if failed else 0


# GAIN AGAINST LO POWER

def gain_lo_power(arguments):
    out = ROOT / "build/characterisation/gain_vs_lo_power"
    corners = arguments.corners.split(",") if arguments.corners else list(CORNERS)
    command = [CONFIG, "conversion", "--corner", ",".join(corners), "--at", "lo_dbm=" + ",".join(map(str, LO_POWERS)),
               "-j", str(arguments.jobs), "--out", str(out.relative_to(ROOT))]
    status, text, cpu, wall, commit, jobs, command = sampled_run("gain_vs_lo_power", command, arguments.jobs,
                                                                  arguments.write_only)
    corners = command[command.index("--corner") + 1].split(",")
    points = sweep_points(out, "conversion", "lo_dbm")
    verdicts = row_lines(text)
    # The conversion rows hold at 0 dBm; beyond it a missed row is a result of the sweep, not a failed run.
    failed = status != 0 and not any(state == "missed" for state, _ in verdicts.values())
    lines = [run_line(command, status, cpu, wall, commit, jobs), "",
             "The LO's available power moves from -6 to +6 dBm at 4.9 GHz, with the IF at 300 MHz and -30 dBm "
             "available. The gain is measured at 5.2 GHz, and the LO tones at RFOUT in the same window.", "",
             "| LO available | " + " | ".join(f"gain {corner}" for corner in corners) + " |",
             "|---|" + "---|" * len(corners)]
    tones = ["", "| LO available | corner | LO leak | 2xLO | 4xLO | image |", "|---|---|---|---|---|---|"]
    curves = {corner: [] for corner in corners}
    for power in LO_POWERS:
        gains = []
        for corner in corners:
            figures, _, _ = points.get((corner, float(power)), ({}, {}, None))
            if any(name not in figures for name in ("gain_db", "lo_leak_dbm", "lo2_dbc", "lo4_dbc", "image_dbc")):
                failed = True
                gains.append("failed")
                tones.append(f"| {power:+d} dBm | {corner} | failed | | | |")
                continue
            gains.append(f"{figures['gain_db']:.2f} dB")
            tones.append(f"| {power:+d} dBm | {corner} | {figures['lo_leak_dbm']:.1f} dBm | {figures['lo2_dbc']:.1f} dBc | "
                         f"{figures['lo4_dbc']:.1f} dBc | {figures['image_dbc']:.1f} dBc |")
            curves[corner].append((power, figures["gain_db"]))
        lines.append(f"| {power:+d} dBm | " + " | ".join(gains) + " |")
    lines += tones + [""]
    for corner, curve in curves.items():
        if len(curve) == len(LO_POWERS):
            gains = dict(curve)
            lines.append(f"- {corner}: {gains[-6] - gains[0]:+.2f} dB at -6 dBm and {gains[6] - gains[0]:+.2f} dB "
                         f"at +6 dBm against the gain at 0 dBm.")
    lines += ["", "signoff judges the conversion bench's rows over every point of the sweep, although they hold at "
              "0 dBm. Its verdicts:", ""]
    lines += [f"- {name}: {state}, {detail}" for name, (state, detail) in verdicts.items()] or ["- none printed"]
    failed = failed or not verdicts
    lines.append(caption("doc/gain_vs_lo_power.png", "Conversion gain against LO power",
                         f"`signoff sim {' '.join(command)}` at {commit}"))
    write_block(DOCUMENT, "gain_vs_lo_power", "\n".join(lines), GENERATOR)

    def draw(axes):
        for corner, curve in curves.items():
            if curve:
                axes.plot(*zip(*curve), marker="o", markersize=3, color=COLOURS.get(corner), label=corner)
        axes.axhline(GAIN_MIN_DB, color="black", linewidth=0.8, linestyle="--", label="0 dB limit")
        axes.set_xlabel("LO available power (dBm)")
        axes.set_ylabel("conversion gain at 5.2 GHz (dB)")
        axes.set_title("Conversion gain against LO power (4.9 GHz LO, IF -30 dBm)", fontsize=10)
        axes.set_xticks(LO_POWERS)
        axes.legend(fontsize=8)

    plot("doc/gain_vs_lo_power.png", draw)
    print(f"characterise: gain against LO power: {'FAILED' if failed else 'done'}, {minutes(cpu)} CPU min")
    return 1 if failed else 0


# THE LO BALUN ACROSS FREQUENCY

def balun_summary(corner, curve):
    """One line on a corner's sweep: its worst figures and where the single-ended macro's limits hold.

    curve holds (LO GHz, imbalance dB, phase error degrees, return loss dB), in frequency order.
    """
    worst_imbalance = max(curve, key=lambda point: abs(point[1]))
    worst_phase = max(curve, key=lambda point: abs(point[2]))
    worst_match = min(curve, key=lambda point: point[3])
    inside = [point[0] for point in curve if abs(point[1]) <= IMBALANCE_MAX_DB and abs(point[2]) <= PHASE_ERROR_MAX_DEG
              and point[3] >= RETURN_LOSS_MIN_DB]
    if len(inside) == len(curve):
        held = "all three hold at every point"
    elif inside:
        held = f"all three hold at {len(inside)} of {len(curve)} points, from {min(inside):.1f} to {max(inside):.1f} GHz"
    else:
        held = "no point holds all three"
    return (f"- {corner}: imbalance at most {worst_imbalance[1]:+.2f} dB ({worst_imbalance[0]:.1f} GHz), phase error at "
            f"most {worst_phase[2]:+.2f} degrees ({worst_phase[0]:.1f} GHz), return loss at least {worst_match[3]:.1f} dB "
            f"({worst_match[0]:.1f} GHz); {held}.")


def lo_balun(arguments):
    status, cpu, wall, commit, jobs, command, corners, points = lo_sweep(
        "lo_balun", "se_lo_balun", BALUN_FREQUENCIES, arguments)
    failed = status != 0
    names = ("bases_imbalance_db", "bases_phase_error_deg", "lo_return_loss_db")
    lines = [run_line(command, status, cpu, wall, commit, jobs), "",
             "Large-signal: at each LO frequency a transient of the single-ended LO macro on its board, the LO at 0 dBm "
             "available from 50 ohm, the IF off and test off, so the quad switches as in use. The phasors at the LO "
             f"frequency are read over the run's last {BALUN_PERIODS} LO periods, after at least 4 ns, a coherent window at any LO "
             "frequency. The imbalance is BP's amplitude over BN's at the quad's bases, and the phase error BP's phase "
             "less that of BN inverted, both positive when BP is the larger or leads. The return loss is the LO "
             "pad's, against 50 ohm. At 4.9 GHz the single-ended macro's rows ask for at most "
             f"{IMBALANCE_MAX_DB} dB, {PHASE_ERROR_MAX_DEG:g} degrees and at least {RETURN_LOSS_MIN_DB:g} dB.", "",
             "| LO | " + " | ".join(f"imbalance {corner}" for corner in corners) + " | " +
             " | ".join(f"phase error {corner}" for corner in corners) + " | " +
             " | ".join(f"return loss {corner}" for corner in corners) + " |",
             "|---|" + "---|" * (3 * len(corners))]
    curves = {corner: [] for corner in corners}
    for lo in BALUN_FREQUENCIES:
        cells = {name: [] for name in names}
        for corner in corners:
            figures, _, _ = points.get((corner, float(lo)), ({}, {}, None))
            if any(name not in figures for name in (*names, "lo_ghz")) or abs(figures["lo_ghz"] - lo / 1e9) > 1e-6:
                failed = True
                for name in cells:
                    cells[name].append("failed")
                continue
            cells["bases_imbalance_db"].append(f"{figures['bases_imbalance_db']:+.2f} dB")
            cells["bases_phase_error_deg"].append(f"{figures['bases_phase_error_deg']:+.2f} deg")
            cells["lo_return_loss_db"].append(f"{figures['lo_return_loss_db']:.1f} dB")
            curves[corner].append((lo / 1e9, *(figures[name] for name in names)))
        lines.append(f"| {lo / 1e9:.1f} GHz | " + " | ".join(sum(cells.values(), [])) + " |")
    lines.append("")
    lines += [balun_summary(corner, curve) for corner, curve in curves.items() if curve]
    title = "LO balun: balance at the quad's bases and LO return loss"
    lines.append(caption("doc/lo_balun.png", title, f"`signoff sim {' '.join(command)}` at {commit}"))
    write_block(DOCUMENT, "lo_balun", "\n".join(lines), GENERATOR)

    def draw(axes):
        labels = (("imbalance (dB)", IMBALANCE_MAX_DB), ("phase error (deg)", PHASE_ERROR_MAX_DEG),
                  ("LO return loss (dB)", RETURN_LOSS_MIN_DB))
        for index, (one, (label, limit)) in enumerate(zip(axes, labels)):
            for corner, curve in curves.items():
                if curve:
                    one.plot([p[0] for p in curve], [p[index + 1] for p in curve], marker="o", markersize=3,
                             color=COLOURS.get(corner), label=corner)
            for level in ((limit,) if index == 2 else (-limit, limit)):
                one.axhline(level, color="black", linewidth=0.8, linestyle="--")
            one.axvline(F_LO / 1e9, color="grey", linewidth=0.8, linestyle=":")
            one.set_ylabel(label, fontsize=9)
        axes[0].set_title("LO balun, single-ended LO at 0 dBm, quad switching (limits dashed, at 4.9 GHz)", fontsize=10)
        axes[0].legend(fontsize=8, ncol=3)
        axes[-1].set_xlabel("LO frequency (GHz)")

    # 64 colours keep the three plots under 60 kB (74 kB in full colour) and look the same.
    plot("doc/lo_balun.png", draw, rows=3, size=(6.4, 6.4), colours=64)
    print(f"characterise: LO balun: {'FAILED' if failed else 'done'}, {minutes(cpu)} CPU min")
    return 1 if failed else 0


# RFOUT SPECTRUM

F_LO = 4.9e9
# name, frequency, and where the plot puts its label (points right and up of the line's top)
TONES = (("wanted (LO + IF)", 5.2e9, (16, 4)), ("LO", 4.9e9, (-4, 4)), ("image (LO - IF)", 4.6e9, (-20, 4)),
         ("2xLO", 9.8e9, (0, 6)), ("4xLO", 19.6e9, (-10, 6)), ("IF", 0.3e9, None), ("2xLO + IF", 10.1e9, None),
         ("3xLO - IF", 14.4e9, None), ("3xLO + IF", 15.0e9, None))


def mixing_product(frequency, orders=4):
    """The lowest-order m xLO + n xIF that lands on `frequency` (100 MHz grid), as text."""
    found = []
    for m in range(orders + 1):
        for n in range(-3 * orders, 3 * orders + 1):
            if abs(m * F_LO + n * F_IF - frequency) < 1e6 and (m or n > 0):
                found.append((m + abs(n), m, n))
    if not found:
        return "no product of low order"
    _, m, n = min(found)
    lo = {0: "", 1: "LO"}.get(m, f"{m}xLO")
    intermediate = {1: "IF"}.get(abs(n), f"{abs(n)}xIF") if n else ""
    return f"{lo} {'+' if n > 0 else '-'} {intermediate}".strip(" +") if lo and intermediate else lo or intermediate


def spectrum(arguments):
    out = ROOT / "build/characterisation/rfout_spectrum"
    command = [MAIN_CONFIG, "conversion", "--corner", "tt", "-j", "1", "--out", str(out.relative_to(ROOT))]
    status, _, cpu, wall, commit, jobs, command = sampled_run("rfout_spectrum", command, 1, arguments.write_only)
    folders = run_folders(out, "conversion")
    if status != 0 or len(folders) != 1:
        write_block(DOCUMENT, "rfout_spectrum", run_line(command, status, cpu, wall, commit, jobs) +
                    f"\n\nFailed: {len(folders)} run folders, exit {status}.", GENERATOR)
        return 1
    folder = folders[0]
    figures, _ = run_figures(folder)
    try:
        data = read_wrdata(folder / "conversion.dat")
        end = data["time"][-1]
        samples = window(data["time"], data["v(rfload)"], end - WINDOW, WINDOW, int(round(WINDOW / 5e-12)))
        frequencies, levels = line_spectrum(samples, WINDOW, SPECTRUM_TOP)
    except (MeasureError, KeyError) as error:
        raise SystemExit(f"characterise: {folder}: {error}")
    level_at = {round(f / 1e8): level for f, level in zip(frequencies, levels)}
    wanted = level_at[52]
    # The post measured the same run: its wanted tone must be this bin.
    if "rf_dbm" not in figures or abs(figures["rf_dbm"] - wanted) > 0.01:
        raise SystemExit(f"characterise: the 5.2 GHz bin ({wanted:.2f} dBm) differs from the post's rf_dbm "
                         f"({figures.get('rf_dbm')})")
    named = {round(f / 1e8) for _, f, _ in TONES}
    others = sorted(((level, f) for f, level in zip(frequencies, levels) if round(f / 1e8) not in named and f > 0),
                    reverse=True)[:4]
    lines = [run_line(command, status, cpu, wall, commit, jobs), "",
             "RFOUT (the 50 ohm load) over the run's last 10 ns, after 5 ns of settling: every 100 MHz bin from DC to "
             "20 GHz, from an FFT of the window resampled at 5 ps. IF 300 MHz at -30 dBm available, LO 4.9 GHz at "
             "0 dBm available.", "",
             "| tone | frequency | level | relative to the wanted tone |", "|---|---|---|---|"]
    for name, f, _ in TONES:
        level = level_at[round(f / 1e8)]
        lines.append(f"| {name} | {f / 1e9:.1f} GHz | {level:.1f} dBm | {level - wanted:+.1f} dBc |")
    lines += ["", "The highest other bins are " + ", ".join(
        f"{f / 1e9:.1f} GHz ({mixing_product(f)}) at {level:.1f} dBm" for level, f in others) + ". "
        f"The DC bin reads {levels[0]:.1f} dBm behind the 20 pF block. The bins under about -90 dBm are not "
        "resolved as tones by this run: telling them from the transient's numerical error would take a tighter one."]
    lines.append(caption("doc/rfout_spectrum.png", "RFOUT spectrum at tt",
                         f"`signoff sim {' '.join(command)}` at {commit}"))
    write_block(DOCUMENT, "rfout_spectrum", "\n".join(lines), GENERATOR)

    floor = math.floor(min(level for level in levels if math.isfinite(level)) / 10) * 10

    def draw(axes):
        shown = [max(level, floor) for level in levels]
        axes.vlines(frequencies / 1e9, floor, shown, color="tab:blue", linewidth=1.2)
        for name, f, offset in TONES:
            if offset:
                axes.annotate(f"{name.split(' ')[0]}\n{f / 1e9:.1f} GHz", (f / 1e9, level_at[round(f / 1e8)]),
                              xytext=offset, textcoords="offset points", ha="center", fontsize=7)
        axes.set_ylim(floor, wanted + 18)
        axes.set_xlim(-0.3, SPECTRUM_TOP / 1e9 + 0.3)
        axes.set_xlabel("frequency (GHz), 100 MHz bins")
        axes.set_ylabel("power into 50 ohm (dBm)")
        axes.set_title("RFOUT spectrum at tt (IF -30 dBm at 300 MHz, LO 0 dBm at 4.9 GHz)", fontsize=10)

    plot("doc/rfout_spectrum.png", draw)
    print(f"characterise: RFOUT spectrum: wanted {wanted:.2f} dBm, 2xLO {level_at[98] - wanted:+.1f} dBc")
    return 0


# TEST-MODE ESTIMATE

CROSSINGS_DOCUMENT = "doc/crossings.md"
CROSSING_RUN = re.compile(r"^\| (\w+) \| test_mode \| [\d.]+ V \| test_mode_error \|.*\| `(signoff sim [^`]+)` at (\w+) \|$")
CROSSING_FIGURES = re.compile(r"^\| (\w+) \| test_mode \| [\d.]+ V \| (.*) \|$")
FAILED_CROSSING = re.compile(r"^\| (\w+) \| test_mode \| [\d.]+ V \| test_mode_error \| *\| [^|]+ \| (failed: [^|]+) \|")
SPARSE_HEADER = "| crossing | test_mode_error | signed | simulated gain |"
SPARSE_ROW = re.compile(r"^\| (\w+) \| ([-+\d.]+) dB \| ([-+\d.]+) dB \| ([-+\d.]+) dB \|")


def crossing_estimates(text):
    """{crossing: {'figures', 'command', 'commit', 'failed'}} of the test_mode entries in doc/crossings.md."""
    found = {}
    for line in text.splitlines():
        if match := CROSSING_RUN.match(line):
            found.setdefault(match.group(1), {}).update(command=match.group(2), commit=match.group(3))
        if match := FAILED_CROSSING.match(line):
            found.setdefault(match.group(1), {})["failed"] = match.group(2).split(";")[0].strip()
        elif (match := CROSSING_FIGURES.match(line)) and "estimated_gain_db =" in match.group(2):
            figures = {}
            for word in match.group(2).split(", "):
                name, separator, value = word.partition(" = ")
                if separator:
                    try:
                        figures[name] = float(value)
                    except ValueError:
                        raise SystemExit(f"characterise: {CROSSINGS_DOCUMENT}: '{word}' is not a figure") from None
            found.setdefault(match.group(1), {})["figures"] = figures
    return found


def sparse_estimates(text):
    """{crossing: (simulated, estimated)} of the hand-run Sparse table that doc/crossings.md keeps for
    the crossings whose bench found no operating point."""
    lines = text.splitlines()
    found = {}
    starts = [index for index, line in enumerate(lines) if line.startswith(SPARSE_HEADER)]
    if len(starts) > 1:
        raise SystemExit(f"characterise: {CROSSINGS_DOCUMENT} has {len(starts)} Sparse tables")
    for line in lines[starts[0] + 2:] if starts else []:
        if not line.startswith("|"):
            break
        match = SPARSE_ROW.match(line)
        if not match:
            raise SystemExit(f"characterise: {CROSSINGS_DOCUMENT}: cannot read the Sparse row '{line}'")
        simulated, signed = float(match.group(4)), float(match.group(3))
        found[match.group(1)] = (simulated, simulated + signed)
    return found


def test_mode_plot(arguments):
    out = ROOT / "build/characterisation/test_mode_corners"
    command = [MAIN_CONFIG, "test_mode", "--corner", ",".join(CORNERS), "-j", str(arguments.jobs),
               "--out", str(out.relative_to(ROOT))]
    status, _, cpu, wall, commit, jobs, command = sampled_run("test_mode_corners", command, arguments.jobs,
                                                               arguments.write_only)
    failed = status != 0
    points = []
    lines = ["The test mode's gain estimate (`python3 -m measure test_mode`, the committed calibration at typical) "
             "against the conversion gain simulated in the same run, at the three sign-off corners and at the "
             f"crossings of {CROSSINGS_DOCUMENT}. The limit is {ESTIMATE_LIMIT_DB} dB either way.", "",
             "Corners: " + run_line(command, status, cpu, wall, commit, jobs)[5:], "",
             "| point | source | simulated gain | estimated gain | error | run |", "|---|---|---|---|---|---|"]
    folders = {folder.name: folder for folder in run_folders(out, "test_mode")}
    for corner in CORNERS:
        figures, _ = run_figures(folders[corner]) if corner in folders else ({}, {})
        if "estimated_gain_db" not in figures or "simulated_gain_db" not in figures:
            failed = True
            lines.append(f"| {corner} | sign-off corner | failed | | | `signoff sim {' '.join(command)}` |")
            continue
        points.append((corner, "corner", figures["simulated_gain_db"], figures["estimated_gain_db"]))
        lines.append(f"| {corner} | sign-off corner | {figures['simulated_gain_db']:.2f} dB | "
                     f"{figures['estimated_gain_db']:.2f} dB | {figures['estimate_signed_db']:+.2f} dB | "
                     f"above, at {commit} |")
    record = (ROOT / CROSSINGS_DOCUMENT).read_text()
    crossings, sparse = crossing_estimates(record), sparse_estimates(record)
    if not crossings:
        raise SystemExit(f"characterise: {CROSSINGS_DOCUMENT} holds no test_mode entry")
    commits = set()
    for name, entry in crossings.items():
        figures = entry.get("figures", {})
        run = f"`{entry['command']}` at {entry['commit']}" if "command" in entry else "no run named"
        commits.add(entry.get("commit"))
        if "estimated_gain_db" not in figures or "simulated_gain_db" not in figures:
            lines.append(f"| {name} | crossing | {entry.get('failed', 'no figure').split(', Error:')[0]} | | | {run} |")
            if name in sparse:
                simulated, estimated = sparse[name]
                points.append((name, "sparse", simulated, estimated))
                lines.append(f"| {name} | crossing, Sparse outside signoff | {simulated:.2f} dB | {estimated:.2f} dB | "
                             f"{estimated - simulated:+.2f} dB | the hand-run table of {CROSSINGS_DOCUMENT} |")
            continue
        points.append((name, "crossing", figures["simulated_gain_db"], figures["estimated_gain_db"]))
        lines.append(f"| {name} | crossing | {figures['simulated_gain_db']:.2f} dB | {figures['estimated_gain_db']:.2f} dB | "
                     f"{figures['estimate_signed_db']:+.2f} dB | {run} |")
    worst = max(points, key=lambda point: abs(point[3] - point[2]))
    missing = [name for name, entry in crossings.items() if "estimated_gain_db" not in entry.get("figures", {})]
    lines += ["", f"The largest error is {worst[3] - worst[2]:+.2f} dB, at {worst[0]}, over {len(points)} points."]
    if missing:
        lines.append(f"The test_mode bench failed at the crossings {words(missing)} in {CROSSINGS_DOCUMENT}. "
                     + ("Where that document gives the same deck's figures from Sparse run outside signoff, they are "
                        "plotted as hollow squares; they are not CI's runs." if set(missing) & set(sparse) else
                        "They are not plotted."))
    if len(commits - {None}) > 1 or commits - {None} != {commit.split()[0]}:
        lines.append(f"Note that the crossings' figures come from the commits {words(sorted(commits - {None}))} "
                     f"recorded there, not from {commit.split()[0]}.")
    lines.append(caption("doc/test_mode_estimate.png", "Test-mode estimate against simulated gain",
                         f"`signoff sim {' '.join(command)}` at {commit} and the runs of {CROSSINGS_DOCUMENT} named above"))
    write_block(DOCUMENT, "test_mode_plot", "\n".join(lines), GENERATOR)

    def draw(axes):
        low = math.floor(min(min(p[2], p[3]) for p in points)) - 1
        high = math.ceil(max(max(p[2], p[3]) for p in points)) + 1
        line = [low, high]
        axes.fill_between(line, [low - ESTIMATE_LIMIT_DB, high - ESTIMATE_LIMIT_DB],
                          [low + ESTIMATE_LIMIT_DB, high + ESTIMATE_LIMIT_DB], color="tab:green", alpha=0.15,
                          label=f"+-{ESTIMATE_LIMIT_DB} dB limit")
        axes.plot(line, line, color="black", linewidth=0.8, label="estimate = simulated")
        for kind, label, style in (("corner", "sign-off corners", {"marker": "o", "color": "tab:blue"}),
                                   ("crossing", "crossings", {"marker": "s", "color": "tab:orange"}),
                                   ("sparse", "crossings, Sparse outside signoff",
                                    {"marker": "s", "facecolors": "none", "edgecolors": "tab:orange"})):
            chosen = [p for p in points if p[1] == kind]
            if chosen:
                axes.scatter([p[2] for p in chosen], [p[3] for p in chosen], s=22, label=label, zorder=3, **style)
        for name, kind, simulated, estimated in points:
            if kind == "corner":
                axes.annotate(name, (simulated, estimated), xytext=(5, -10), textcoords="offset points", fontsize=7)
        axes.set_xlim(low, high)
        axes.set_ylim(low, high)
        axes.set_xlabel("simulated conversion gain (dB)")
        axes.set_ylabel("test-mode estimate (dB)")
        axes.set_title("Test-mode gain estimate against simulated gain", fontsize=10)
        axes.legend(fontsize=8, loc="lower right")

    plot("doc/test_mode_estimate.png", draw)
    print(f"characterise: test-mode estimate: {'FAILED' if failed else 'done'}, worst {worst[3] - worst[2]:+.2f} dB")
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(
        prog="tools/characterise.py",
        description=f"The datasheet's characterisation runs through `signoff sim`, written into {DOCUMENT} with a "
                    "plot each in doc/. Exits 1 if a run failed or a point has no figure.")
    parser.add_argument("target", choices=["gain-frequency", "gain-lo-power", "lo-balun", "spectrum", "test-mode-plot"])
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs side by side, at most {MAX_JOBS}")
    parser.add_argument("--corners", help="gain-frequency, gain-lo-power and lo-balun: these corners (comma-separated)")
    parser.add_argument("--write-only", action="store_true",
                        help="run nothing: write the table and redraw the plot from the last recorded run")
    arguments = parser.parse_args(argv[1:])
    if not 1 <= arguments.jobs <= MAX_JOBS:
        raise SystemExit(f"characterise: --jobs must be 1 to {MAX_JOBS}")
    target = {"gain-frequency": gain_frequency, "gain-lo-power": gain_lo_power, "lo-balun": lo_balun,
              "spectrum": spectrum, "test-mode-plot": test_mode_plot}[arguments.target]
    return target(arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
