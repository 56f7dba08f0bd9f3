"""The model benches: block runs at the corner, the model's figures, and the macro's own gain.

Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_TEMP and the corner's parameters set):
`python3 -m model` for the differential LO macro, `python3 -m model single_ended` for the SE gain.
Prints 'name = value' lines and exits 1 when a run or a figure fails.
"""

import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.figures import conversion_tones

from . import blocks
from .mixer import F_IF, F_LO, Chain, ModelError, Mixer, combiner_abcd, combiner_network, combiner_transimpedance, \
    harmonic, inductor_impedance, input_divider, line_fit, mean_square, node_admittances, noise_figure_dsb_db, \
    resonance, source_impedance, switching_waveform

L_S = 2.3e-9  # spice/upmix_core.spice
Q_INDUCTOR, F_Q = 10, 5.2e9  # spice/ind_q10.spice: R_S = w L / Q at 5.2 GHz
F_RF = F_LO + F_IF
SETTLE, PERIODS = 3e-9, 2  # the switching run's window: 2 LO periods after 3 ns
OFFSET = 0.01  # V, the switching run's +- vid
# The combiner run's levels of the quad's differential input current, as fractions of the largest
# that if_gm gives (its DC curve's, about 3.1 mA): from small signal to beyond the macro's input 1 dB
# compression point (about 2 mA at -9 dBm IF, tt; nearer 3 mA at fast_hot)
DRIVE_FRACTIONS = (0.1, 0.3, 0.5, 0.7, 0.9)
DRIVE_PERIOD = 1 / F_IF
LEVEL_TIME = 2.5 * DRIVE_PERIOD  # ramp, settle and read; the deck runs five of them, 41.7 ns
TWO_TONE_LEVELS = (-20, -15)  # dBm a tone, as the two-tone bench reads them


def inductor(frequency, inductance=L_S):
    return inductor_impedance(frequency, inductance, 2 * math.pi * F_Q * inductance / Q_INDUCTOR)


def transfer_curve(folder, quad):
    """if_gm's curve (vid, i_d)."""
    vid, currents = blocks.read_real(folder / "ifgm_dc.dat", [blocks.current_vector(d) for d in quad["cp"] + quad["cn"]])
    return vid, sum(currents[:4]) - sum(currents[4:])


def drive_levels(gm_curve):
    """The combiner run's levels (A peak), from the largest current of if_gm's DC curve."""
    vid, i_d = gm_curve
    swing = i_d - np.interp(0, vid, i_d)
    largest = min(np.max(swing), -np.min(swing))
    return tuple(fraction * largest for fraction in DRIVE_FRACTIONS)


def write_drive(folder, levels):
    """combiner_drive.spice: the combiner run's current into EP and out of EN, half the level (so the
    quad's differential input current is the level), stepped at zeros of the 300 MHz sine."""
    steps = [f"{levels[0] / 2:.6g}"] + [f"{(levels[m] - levels[m - 1]) / 2:.6g}*rise(time, {m * LEVEL_TIME:.10g})"
                                       for m in range(1, len(levels))]
    (folder / "combiner_drive.spice").write_text(
        "* Written by model/__main__.py: the combiner run's drive, its levels from if_gm's DC curve.\n"
        f".func rise(t, t0) {{0.5*(1-cos(pi*min(max((t-t0)/{DRIVE_PERIOD / 2:.10g}, 0), 1)))}}\n"
        f"Bdrive xdut.xcore.xgmc.en xdut.xcore.xgmc.ep I = ({' + '.join(steps)})*sin(2*pi*{F_IF:.6g}*time)\n")


def combiner_rf(folder, levels):
    """(i, V(CN) / i at 5.2 GHz) of the combiner run, i the quad's input current, each level read over
    the last IF period of its step. The lines fitted are the LO's first six harmonics, each with the
    IF's first five either side, and the IF's own."""
    time, (cn,) = blocks.read_real(folder / "combiner_rf.dat", ["v(xdut.cn)"])
    if time[-1] < len(levels) * LEVEL_TIME * (1 - 1e-9):
        raise ModelError(f"the combiner run stops at {time[-1]:.4g} s, before its last level's window")
    lines = sorted({abs(n * F_LO + k * F_IF) for n in range(7) for k in range(-5, 6)} - {0.0})
    gains = []
    for m, level in enumerate(levels):
        start = (m + 1) * LEVEL_TIME - DRIVE_PERIOD
        keep = (time >= start - 1e-15) & (time <= start + DRIVE_PERIOD + 1e-15)
        phasor = line_fit(time[keep], cn[keep], lines)[F_RF] * np.exp(-2j * math.pi * F_RF * time[keep][0])
        gains.append(2 * phasor / level)
    return np.array(levels), np.array(gains)


def follower_rf(folder):
    """(CN amplitude, V(load) / V(CN)) of the follower at 5.2 GHz, over the last two periods of each run."""
    amplitudes, gains = [], []
    for path in sorted(folder.glob("follower_rf_0*")):
        time, (cn, load) = blocks.read_real(path, ["v(xdut.cn)", "v(rfload)"])
        window = np.linspace(time[-1] - 2 / F_RF, time[-1], 801)
        c, o = (harmonic(window, np.interp(window, time, values), F_RF) for values in (cn, load))
        amplitudes.append(2 * abs(c))
        gains.append(o / c)
    if len(amplitudes) != 7:
        raise ModelError(f"{len(amplitudes)} follower RF runs, not 7")
    return np.array(amplitudes), np.array(gains)


def network(folder, quad):
    state = blocks.read_figures(folder / "network_op.txt")
    if state.get("v(xdut.vbq)", 0) < 1.0:
        raise ModelError(f"the bias sits in its start-up state (VBQ {state.get('v(xdut.vbq)')} V)")
    nodes = ["v(xdut.xcore.cp)", "v(xdut.cn)", "v(rfload)"]
    frequency, into_cp = blocks.read_complex(folder / "inject_cp.dat", nodes)
    check, into_cn = blocks.read_complex(folder / "inject_cn.dat", nodes)
    if not np.array_equal(frequency, check):
        raise ModelError("the two injections were swept over different frequencies")
    z = np.array([[into_cp[0], into_cn[0]], [into_cp[1], into_cn[1]]]).transpose(2, 0, 1)
    follower_gain = into_cn[2] / into_cn[1]
    _, (pad_p, pad_n) = blocks.read_complex(folder / "inject_if.dat", ["v(ifp)", "v(ifn)"])
    divider = input_divider(pad_p[0] - pad_n[0])
    return frequency, z, follower_gain, divider


def switching(folder, quad, gm_curve):
    """s1 and the mean square of s(t) from the switching run's two files, switch_plus and switch_minus."""
    names = [blocks.current_vector(d) for d in quad["cp"] + quad["cn"]]
    runs = []
    for sign in ("plus", "minus"):
        time, currents = blocks.read_real(folder / f"switch_{sign}.dat", names)
        runs.append((time, sum(currents[:4]) - sum(currents[4:])))
    window = np.linspace(SETTLE, SETTLE + PERIODS / F_LO, 2048 + 1)
    plus, minus = (np.interp(window, time, values) for time, values in runs)
    vid, i_d = gm_curve
    s = switching_waveform(plus, minus, np.interp(OFFSET, vid, i_d), np.interp(-OFFSET, vid, i_d))
    return harmonic(window, s, F_LO), mean_square(window, s)


def noise(folder):
    _, (load,) = blocks.read_complex(folder / "noise_path.dat", ["v(rfload)"])
    _, (spectrum,) = blocks.read_real(folder / "noise_out.dat", ["onoise_spectrum"])
    return load[0] / source_impedance(F_RF), spectrum[0] ** 2


def bench_deck(bench):
    """A conversion bench's deck as it is, with the corner's header and the cells, its rig found from the run folder."""
    title, body = (blocks.ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    body, rigs = re.subn(r"^\.include (rig\w*\.spice)\s*$", r".include $ROOT/benches/\1", body, flags=re.MULTILINE)
    if rigs != 1:
        raise ModelError(f"benches/{bench}.sp includes {rigs} rigs, not one")
    return "\n".join([title, ".include header.spice", ".include cells.spice", body])


def macro_gain(folder, bench="conversion"):
    """A macro's conversion gain at the corner, from its conversion bench's deck."""
    blocks.run(bench, folder, None, text=bench_deck(bench))
    try:
        return conversion_tones(folder / f"{bench}.dat")["gain_db"]
    except MeasureError as error:
        raise ModelError(f"{bench}: {error}") from None


Links = namedtuple("Links", "gm_curve divider frequency combiner follower_gain")


def read_links(folder, quad):
    """The links that both LO modes share, and the combiner's figures, from the block runs in the folder."""
    gm_curve = transfer_curve(folder, quad)
    frequency, z, follower_gain, divider = network(folder, quad)

    y_p, y_series, y_n = node_admittances(z, inductor(frequency))
    abcd = combiner_abcd(inductor(frequency), y_p, y_series, y_n)
    transimpedance, z_out = combiner_transimpedance(abcd)
    omega = 2 * math.pi * frequency
    c_series = np.imag(y_series) / omega
    rf = int(np.argmin(np.abs(frequency - F_RF)))
    paper = combiner_abcd(inductor(frequency), 0 * y_p, 1j * omega * c_series[rf], 0 * y_n)
    paper_transimpedance, _ = combiner_transimpedance(paper)

    links = Links(gm_curve, divider, frequency, combiner_network(frequency, abcd), follower_gain)
    figures = {
        "combiner_f0_ghz": resonance(frequency, transimpedance) / 1e9,
        "paper_combiner_f0_ghz": 1 / (2 * math.pi * math.sqrt(2 * L_S * c_series[rf])) / 1e9,
        "paper_gain_error_db": abs(20 * math.log10(abs(paper_transimpedance[rf]) / abs(transimpedance[rf]))),
        "transimpedance_ohm": abs(transimpedance[rf]), "z_out_ohm": z_out[rf].real,
        "c_series_ff": 1e15 * c_series[rf], "c_node_cp_ff": 1e15 * np.imag(y_p[rf]) / omega[rf],
        "c_node_cn_ff": 1e15 * np.imag(y_n[rf]) / omega[rf], "follower_gain": abs(follower_gain[rf]),
    }
    return links, figures


def read_blocks(folder, quad):
    """The Mixer, the combiner and the model's block figures from the block runs already in the folder."""
    links, combiner_figures = read_links(folder, quad)
    s1, s_square = switching(folder, quad, links.gm_curve)
    currents, cn_gains = combiner_rf(folder, drive_levels(links.gm_curve))
    mixer = Mixer(links.gm_curve, (currents, cn_gains), follower_rf(folder), links.divider, s1, links.frequency,
                  links.combiner.z, links.follower_gain)
    figures = {
        "gm_ms": 1e3 * mixer.gm, "ifgm_iip3_vid_v": math.sqrt(4 / 3 * abs(mixer.gm / mixer.a3)),
        "combiner_rf_ohm": abs(cn_gains[0]), "combiner_model_ohm": mixer.cn_per_amp,
        "combiner_rf_top_ma": 1e3 * currents[-1],
        "combiner_rf_compression_db": 20 * math.log10(abs(cn_gains[-1] / cn_gains[0])),
        "input_divider": abs(links.divider), "switching_s1": abs(s1), "switching_mean_square": s_square,
        **combiner_figures,
    }
    return mixer, links.combiner, figures


def differential(folder, quad, temperature):
    """The differential macro's figures: the model's gain, noise figure, OIP3 and OP1dB, and the transistors' gain."""
    for deck in ("transfer_dc", "network_ac", "switching"):
        blocks.run(deck, folder, quad)
    write_drive(folder, drive_levels(transfer_curve(folder, quad)))
    for deck in ("combiner_rf", "follower_rf", "noise"):
        blocks.run(deck, folder, quad)
    mixer, combiner, details = read_blocks(folder, quad)
    combiner.write_touchstone(str(folder / "combiner"))
    figures = {"gain_db": mixer.gain_db(F_RF)}
    path_gain, output_noise = noise(folder)
    figures["nf_dsb_db"] = noise_figure_dsb_db(output_noise, path_gain, figures["gain_db"], temperature)
    figures["oip3_dbm"] = mixer.oip3_dbm()
    for level in TWO_TONE_LEVELS:
        figures[f"oip3_m{-level}_dbm"] = mixer.oip3_dbm(level)
    figures["op1db_dbm"] = mixer.op1db_dbm()
    figures["macro_gain_db"] = macro_gain(folder)
    figures["gain_error_db"] = abs(figures["gain_db"] - figures["macro_gain_db"])
    figures.update(details)
    return figures


def single_ended(folder, quad):
    """The SE macro's gain: the differential macro's links with the quad switched through lo_balun."""
    for deck in ("transfer_dc", "network_ac", "se_switching"):
        blocks.run(deck, folder, quad)
    links, _ = read_links(folder, quad)
    s1, s_square = switching(folder, quad, links.gm_curve)
    chain = Chain(links.gm_curve, links.divider, s1, links.frequency, links.combiner.z, links.follower_gain)
    figures = {"se_gain_db": chain.gain_db(F_RF), "se_transistor_gain_db": macro_gain(folder, "se_conversion")}
    figures["se_gain_difference_db"] = figures["se_gain_db"] - figures["se_transistor_gain_db"]
    figures["se_gain_error_db"] = abs(figures["se_gain_difference_db"])
    figures["se_switching_s1"] = abs(s1)
    figures["se_switching_mean_square"] = s_square
    return figures


MODES = ("differential", "single_ended")


def main(argv):
    mode = argv[1] if len(argv) > 1 else "differential"
    if len(argv) > 2 or mode not in MODES:
        print(f"usage: python3 -m model [{' | '.join(MODES)}]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir() or "SIGNOFF_TEMP" not in os.environ:
        print("model: run it as signoff's model bench (SIGNOFF_DIR and the corner's variables unset)", file=sys.stderr)
        return 2
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        blocks.spiceinit(folder)
        quad = blocks.quad_devices()
        if mode == "differential":
            figures = differential(folder, quad, temperature)
        else:
            figures = single_ended(folder, quad)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
