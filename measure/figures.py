"""The benches' figures, from the files their decks write, printed as 'name = value' lines.

Run as `python3 -m measure BENCH [FOLDER]` (FOLDER defaults to $SIGNOFF_DIR, the run's folder).
Each RF figure is taken from the last 10 ns of the run: every tone of the benches lies on a 100 MHz
grid, so that window is coherent.
"""

import json
import math
from pathlib import Path

import numpy as np

from . import MeasureError
from .tones import F_IF, F_IMAGE, F_LO, F_LO2, F_LO4, F_RF, IF_AVAILABLE_DBM, LO_AVAILABLE_DBM, WINDOW, last_window
from .waves import dbm, grid_samples, phasors, read_wrdata, tone_amplitude, tones_dbm, window

ISOLATION_PERIODS = 10  # of the LO: the isolation window, coherent for the LO and its harmonics
SPUR_FREQUENCIES = (4.8e9, 5.0e9, 5.1e9, 5.3e9)


def conversion(folder):
    """Conversion gain: RF power into 50 ohm at 5.2 GHz over the available IF power, and the
    image (4.6 GHz) and LO harmonics (2xLO, 4xLO) at RFOUT in dBc of the wanted tone."""
    return conversion_tones(Path(folder) / "conversion.dat")


def conversion_tones(path):
    tones = last_window(path, "v(rfload)", (F_RF, F_LO, F_IMAGE, F_LO2, F_LO4))
    return {"gain_db": tones[F_RF] - IF_AVAILABLE_DBM, "rf_dbm": tones[F_RF],
            "lo_leak_dbm": tones[F_LO], "image_dbm": tones[F_IMAGE],
            "image_dbc": tones[F_IMAGE] - tones[F_RF], "lo2_dbc": tones[F_LO2] - tones[F_RF],
            "lo4_dbc": tones[F_LO4] - tones[F_RF]}


def signed_balance(plus, minus):
    """(amplitude imbalance in dB, phase error in degrees) of two phasors meant to be equal and
    opposite: positive when `plus` is the larger, and when it leads the inverse of `minus`."""
    if plus == 0 or minus == 0:
        raise MeasureError("a side of the balanced pair carries no tone")
    ratio = plus / -minus
    return 20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio))


def balance(plus, minus):
    """signed_balance's two figures as magnitudes."""
    imbalance, phase_error = signed_balance(plus, minus)
    return abs(imbalance), abs(phase_error)


def return_loss_db(pad, source):
    """Return loss of a port driven from a 50 ohm source whose open-circuit phasor is `source`, with
    `pad` the phasor at the port: the reflection is (2 pad - source) / source."""
    if source == 0:
        raise MeasureError("the source carries no tone")
    reflection = abs((2 * pad - source) / source)
    return math.inf if reflection == 0 else -20 * math.log10(reflection)


def se_conversion(folder):
    """The single-ended LO macro's conversion run: gain, LO leak, image and LO harmonics at RFOUT as
    the conversion bench's, and at the LO frequency the die's VSS against the board, the common mode
    and the balance of the LO at the quad's bases, and the LO port's return loss (all in mV pk)."""
    path = Path(folder) / "se_conversion.dat"
    figures = conversion_tones(path)
    lo = phasors(path, ("v_vss", "v_bp", "v_bn", "v_lo", "v_source"), WINDOW, F_LO)
    imbalance, phase_error = balance(lo["v_bp"], lo["v_bn"])
    figures.update({
        "isolation_db": LO_AVAILABLE_DBM - figures["lo_leak_dbm"],
        "vss_lo_mv": 1e3 * abs(lo["v_vss"]),
        "bases_cm_mv": 1e3 * abs(lo["v_bp"] + lo["v_bn"]) / 2,
        "bases_lo_mv": 1e3 * abs(lo["v_bp"] - lo["v_bn"]) / 2,
        "bases_imbalance_db": imbalance,
        "bases_phase_error_deg": phase_error,
        "lo_return_loss_db": return_loss_db(lo["v_lo"], lo["v_source"]),
    })
    return figures


BALUN_PERIODS = 10  # of the LO: se_lo_balun's window, coherent at any LO frequency with the IF off
LO_SOURCE_VOLTS = math.sqrt(8 * 50 * 1e-3 * 10 ** (LO_AVAILABLE_DBM / 10))  # open circuit, 0.632 V pk


def se_lo_balun(folder, lo_frequency):
    """The single-ended LO macro with the IF off: at the LO frequency, the balun's signed imbalance
    and phase error at the quad's bases (BP against BN), their LO and common mode in mV pk, and the
    LO port's return loss, over the run's last BALUN_PERIODS LO periods."""
    lo = float(lo_frequency)
    if not lo > 0:
        raise MeasureError(f"the LO frequency {lo_frequency!r} is not a positive number")
    tones = phasors(Path(folder) / "se_lo_balun.dat", ("v_bp", "v_bn", "v_lo", "v_source"), BALUN_PERIODS / lo, lo)
    source = abs(tones["v_source"])
    # signoff sets lo_freq after the deck's own value; a run left at another frequency shows here.
    if abs(source / LO_SOURCE_VOLTS - 1) > 0.01:
        raise MeasureError(f"the LO source carries {source:.4f} V pk at {lo / 1e9:.4g} GHz, not the "
                           f"{LO_SOURCE_VOLTS:.4f} V of 0 dBm available: the run's LO is not at that frequency")
    imbalance, phase_error = signed_balance(tones["v_bp"], tones["v_bn"])
    return {"lo_ghz": lo / 1e9, "bases_imbalance_db": imbalance, "bases_phase_error_deg": phase_error,
            "bases_lo_mv": 1e3 * abs(tones["v_bp"] - tones["v_bn"]) / 2,
            "bases_cm_mv": 1e3 * abs(tones["v_bp"] + tones["v_bn"]) / 2,
            "lo_return_loss_db": return_loss_db(tones["v_lo"], tones["v_source"])}


def conversion_swept(folder, lo_frequency):
    """Conversion gain with the LO moved and the IF fixed: the upper sideband LO + 300 MHz over the
    available IF power, with the LO leak and the image LO - 300 MHz at RFOUT."""
    lo = float(lo_frequency)
    rf, image = lo + F_IF, lo - F_IF
    tones = last_window(Path(folder) / "conversion.dat", "v(rfload)", (rf, lo, image))
    return {"gain_db": tones[rf] - IF_AVAILABLE_DBM, "rf_dbm": tones[rf], "rf_ghz": rf / 1e9,
            "lo_leak_dbm": tones[lo], "image_dbm": tones[image], "image_dbc": tones[image] - tones[rf]}


def core_conversion(folder):
    """The drawn core's conversion: CN's 5.2 GHz voltage as power in 50 ohm over the available IF
    power (the follower's loss left out), and the gain at RFOUT."""
    path = Path(folder) / "core_conversion.dat"
    cn = last_window(path, "v(cn)", (F_RF,))[F_RF]
    rf = last_window(path, "v(rfload)", (F_RF,))[F_RF]
    return {"cn_gain_db": cn - IF_AVAILABLE_DBM, "gain_db": rf - IF_AVAILABLE_DBM}


def isolation(folder):
    """LO-to-RF isolation from the available LO power: 0 dBm minus the 4.9 GHz power at RFOUT, over
    the run's last 10 LO periods (the IF is off, so the LO's harmonics are the only tones)."""
    path = Path(folder) / "isolation.dat"
    end = read_wrdata(path)["time"][-1]
    length = ISOLATION_PERIODS / F_LO
    tones = tones_dbm(path, "v(rfload)", end - length, length, (F_LO, F_LO2))
    return {"lo_rf_isolation_db": LO_AVAILABLE_DBM - tones[F_LO], "lo2_dbm": tones[F_LO2]}


TWO_TONE_WINDOW = 40e-9  # s, whole periods of both tones, the LO and every product
TWO_TONE_STEP = 5e-12    # s, the bench's sample grid (two_tones.spice)
TWO_TONE_IF = (275e6, 325e6)
# LO + 250, 300 and 350 MHz, between the RF tones and their IM3 products: only products of tenth
# order and above fall there, so what stands in these bins is the bench's own floor.
TWO_TONE_FLOOR = (5.15e9, 5.2e9, 5.25e9)
IM3_OVER_FLOOR_DB = 10


class ReadingRefused(MeasureError):
    """A run whose figures are printed, but whose final figure is refused."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def intercept(wanted_dbm, im3_dbm):
    """Output third-order intercept from one tone and its neighbouring IM3 product: P + (P - P_IM3) / 2."""
    if im3_dbm >= wanted_dbm:
        raise MeasureError(f"the IM3 product ({im3_dbm:.2f} dBm) is not below its tone ({wanted_dbm:.2f} dBm)")
    return wanted_dbm + (wanted_dbm - im3_dbm) / 2


def two_tone_lines(path):
    """{frequency: dBm} at RFOUT of the two-tone run's last window, from its own points on the sample grid."""
    data = read_wrdata(path)
    if "v(rfload)" not in data:
        raise MeasureError(f"{path}: no vector v(rfload)")
    end = data["time"][-1]
    samples = grid_samples(data["time"], data["v(rfload)"], end - TWO_TONE_WINDOW, TWO_TONE_WINDOW, TWO_TONE_STEP)
    low, high = (F_LO + f for f in TWO_TONE_IF)
    frequencies = (low, high, 2 * low - high, 2 * high - low, *TWO_TONE_FLOOR)
    return {f: dbm(tone_amplitude(samples, TWO_TONE_WINDOW, f)) for f in frequencies}


def two_tone(folder, name="two_tone.dat"):
    """Two IF tones at 275 and 325 MHz: the RF tones at 5.175 and 5.225 GHz, their IM3 products at
    5.125 and 5.275 GHz, the floor between them, and OIP3 as the lower of the two sides' intercepts.
    The OIP3 is refused unless both products stand IM3_OVER_FLOOR_DB over the floor."""
    low, high = (F_LO + f for f in TWO_TONE_IF)
    im3_low, im3_high = 2 * low - high, 2 * high - low
    lines = two_tone_lines(Path(folder) / name)
    floor = max(lines[f] for f in TWO_TONE_FLOOR)
    over = min(lines[im3_low], lines[im3_high]) - floor
    figures = {"tone_low_dbm": lines[low], "tone_high_dbm": lines[high], "im3_low_dbm": lines[im3_low],
               "im3_high_dbm": lines[im3_high], "floor_dbm": floor, "im3_over_floor_db": over}
    if over < IM3_OVER_FLOOR_DB:
        raise ReadingRefused(f"an IM3 product stands {over:.1f} dB over the floor ({floor:.1f} dBm), under the "
                             f"{IM3_OVER_FLOOR_DB} dB that an OIP3 needs: no OIP3 at this level", figures)
    sides = [intercept(lines[low], lines[im3_low]), intercept(lines[high], lines[im3_high])]
    figures["oip3_dbm"] = min(sides)
    return figures


def worst_spur(wanted_dbm, spurs_dbm):
    """(dBc, frequency) of the highest spur against the wanted tone."""
    if not spurs_dbm:
        raise MeasureError("no spur frequencies")
    frequency = max(spurs_dbm, key=lambda f: spurs_dbm[f])
    return spurs_dbm[frequency] - wanted_dbm, frequency


def supply_spur(folder):
    """The highest of the spurs at 4.8, 5.0, 5.1 and 5.3 GHz in dBc of the wanted 5.2 GHz tone."""
    tones = last_window(Path(folder) / "supply_spur.dat", "v(rfload)", (F_RF, *SPUR_FREQUENCIES))
    if tones[F_RF] < IF_AVAILABLE_DBM - 30:
        raise MeasureError(f"the wanted tone is {tones[F_RF]:.1f} dBm: the mixer is not converting, so dBc means nothing")
    dbc, frequency = worst_spur(tones[F_RF], {f: tones[f] for f in SPUR_FREQUENCIES})
    return {"spur_dbc": dbc, "spur_ghz": frequency / 1e9, "rf_dbm": tones[F_RF]}


def envelope_ratio(time, values, kick_time, after=3e-9):
    """Envelope of the ringing `after` seconds past the kick over the envelope at the kick.

    The ringing is taken about the level before the kick. Its envelope runs through the peaks of
    its magnitude (one a half-cycle), interpolated in log between peaks; the envelope at the kick
    is the highest peak in the 0.5 ns after it.
    """
    if kick_time - 0.2e-9 < time[0] or kick_time + after + 0.3e-9 > time[-1]:
        raise MeasureError("the run does not cover the kick and the time after it")
    grid = np.arange(kick_time - 0.2e-9, time[-1], 1e-12)
    samples = np.interp(grid, time, values)
    before = samples[grid < kick_time - 0.05e-9]
    magnitude = np.abs(samples - before.mean())
    inner = magnitude[1:-1]
    peaks = np.flatnonzero((inner > magnitude[:-2]) & (inner >= magnitude[2:])) + 1
    peaks = peaks[grid[peaks] >= kick_time]
    first = peaks[grid[peaks] <= kick_time + 0.5e-9]
    if len(first) == 0 or magnitude[first].max() <= 0:
        raise MeasureError("the kick moved nothing")
    at_kick = magnitude[first].max()
    target = kick_time + after
    below, above = peaks[grid[peaks] <= target], peaks[grid[peaks] > target]
    if len(below) == 0 or len(above) == 0:
        return float(magnitude[np.abs(grid - target) <= 0.1e-9].max() / at_kick)
    (t1, m1), (t2, m2) = (grid[below[-1]], magnitude[below[-1]]), (grid[above[0]], magnitude[above[0]])
    if m1 <= 0 or m2 <= 0:
        return float(max(m1, m2) / at_kick)
    later = math.exp(math.log(m1) + (math.log(m2) - math.log(m1)) * (target - t1) / (t2 - t1))
    return float(later / at_kick)


def stability(folder):
    data = read_wrdata(Path(folder) / "stability.dat")
    for name in ("v_cn", "i(vkick)"):
        if name not in data:
            raise MeasureError(f"stability.dat has no {name}")
    kick_time = data["time"][int(np.argmax(np.abs(data["i(vkick)"])))]
    return {"decay_ratio": envelope_ratio(data["time"], data["v_cn"], kick_time)}


def peak_vce(data, devices):
    """(volts, device) of the highest collector-emitter voltage over the named devices.

    devices maps each npn13G2's name to the vector names of its collector and emitter.
    """
    if not devices:
        raise MeasureError("no npn13G2 devices to measure")
    worst = (-math.inf, "")
    for name, (collector, emitter) in devices.items():
        if collector not in data or emitter not in data:
            raise MeasureError(f"no vector for {name}'s collector {collector} or emitter {emitter}")
        vce = float(np.max(data[collector] - data[emitter]))
        worst = max(worst, (vce, name))
    return worst


def read_probes(probes):
    """{device: (collector, emitter)} from the list that tools/hbt_probes.py writes."""
    path = Path(probes)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (run make)")
    try:
        devices = json.loads(path.read_text())["devices"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not a device list ({error})") from None
    if not isinstance(devices, dict) or not all(isinstance(pair, list) and len(pair) == 2 for pair in devices.values()):
        raise MeasureError(f"{path}: each device needs a collector and an emitter node")
    return devices


def run_peak_vce(path, probes):
    """(volts, device, seconds, devices) of the highest Vce over every listed npn13G2 in one run's file."""
    devices = read_probes(probes)
    data = read_wrdata(path)
    def vector(node):  # ngspice names a .save'd node either v(node) or node
        return f"v({node})" if f"v({node})" in data or node not in data else node

    pairs = {name: (vector(c), vector(e)) for name, (c, e) in devices.items()}
    volts, device = peak_vce(data, pairs)
    collector, emitter = pairs[device]
    seconds = float(data["time"][int(np.argmax(data[collector] - data[emitter]))])
    return volts, device, seconds, len(devices)


def vce_safety(folder, probes):
    volts, device, _, count = run_peak_vce(Path(folder) / "vce_safety.dat", probes)
    return {"vce_peak_v": volts, "devices": count, "worst_device": device}


def powerup(folder, probes):
    """Peak Vce over a fast VCC ramp, with the device and the time at which it peaks."""
    volts, device, seconds, count = run_peak_vce(Path(folder) / "powerup.dat", probes)
    return {"vce_peak_v": volts, "peak_time_ns": seconds * 1e9, "devices": count, "worst_device": device}


def average_power(time, volts, amps):
    """Mean of volts x amps over the run, in W (a supply source's current in ngspice flows into its + end)."""
    if len(time) < 2:
        raise MeasureError("too few points for a mean")
    return float(np.trapezoid(volts * amps, time) / (time[-1] - time[0]))


def power(folder):
    data = read_wrdata(Path(folder) / "power.dat")
    for name in ("v(vcc_ext)", "i(vvcc)", "v(dvdd_ext)", "i(vdvdd)"):
        if name not in data:
            raise MeasureError(f"power.dat has no {name}")
    end = data["time"][-1]
    keep = data["time"] >= end - WINDOW
    t = data["time"][keep]
    vcc = -average_power(t, data["v(vcc_ext)"][keep], data["i(vvcc)"][keep])
    dvdd = -average_power(t, data["v(dvdd_ext)"][keep], data["i(vdvdd)"][keep])
    return {"power_mw": 1e3 * (vcc + dvdd), "vcc_mw": 1e3 * vcc, "dvdd_mw": 1e3 * dvdd}


BENCHES = {"conversion": conversion, "se_conversion": se_conversion, "two_tone": two_tone, "core_conversion": core_conversion, "isolation": isolation, "supply_spur": supply_spur,
           "stability": stability, "power": power}
SWEPT_BENCHES = {"conversion_swept": conversion_swept, "se_lo_balun": se_lo_balun}
