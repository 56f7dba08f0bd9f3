"""The RF ports' S-parameters: the IF input (differential, 100 ohm) and RFOUT (50 ohm).

Run as `python3 -m measure.ports BENCH [FOLDER]` (FOLDER defaults to $SIGNOFF_DIR). The sparams
bench drives each of its three ports (IFP, IFN, RFOUT) in turn with 1 A into the board side of the
port's DC block, where the board's 50 ohm source or load resistor also sits. The current into the
DC block is then the drive less the current in that resistor, and the three drives give the
scattering matrix of what lies beyond, on either side of the blocks.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from . import MeasureError
from .tones import F_IF, F_RF, WINDOW
from .waves import read_table, read_wrdata, window

R_BOARD = 50.0          # ohm: each board resistor at a port (benches/board.spice), and the reference
RETURN_LOSS_FLOOR = 10.0  # dB: the band edges are where the return loss falls below this
PORTS = ("ifp", "ifn", "rfout")
BOARD_NODES = ("v(xboard.xif.bp)", "v(xboard.xif.bn)", "v(rfload)")
PAD_NODES = ("v(ifp)", "v(ifn)", "v(rfout)")


# READING

def read_ac(path):
    """(frequency, {name: complex array}) of an AC wrdata file, each vector as a real and an imaginary column."""
    path = Path(path)
    names, rows = read_table(path)
    if names[0] != "frequency" or len(names) % 2 != 1:
        raise MeasureError(f"{path}: the header {names[:3]} is not frequency and pairs of columns")
    frequency = rows[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    vectors = {}
    for index in range(1, len(names), 2):
        if names[index] != names[index + 1] or names[index] in vectors:
            raise MeasureError(f"{path}: columns {names[index]} and {names[index + 1]} are not one complex vector")
        vectors[names[index]] = rows[:, index] + 1j * rows[:, index + 1]
    return frequency, vectors


def drive_runs(folder, count=3):
    """(frequency, [vectors of drive 1, 2, 3]) from sparams_drive1.dat ... of one run."""
    runs = [read_ac(Path(folder) / f"sparams_drive{k + 1}.dat") for k in range(count)]
    frequency = runs[0][0]
    for other, _ in runs[1:]:
        if other.shape != frequency.shape or not np.allclose(other, frequency):
            raise MeasureError("the drives were not swept over the same frequencies")
    return frequency, [vectors for _, vectors in runs]


# NETWORKS

def stack(runs, nodes):
    """Voltage matrices, frequency x node x drive."""
    for k, vectors in enumerate(runs):
        for node in nodes:
            if node not in vectors:
                raise MeasureError(f"drive {k + 1} has no vector {node}")
    return np.stack([np.stack([vectors[node] for node in nodes], axis=-1) for vectors in runs], axis=-1)


def port_currents(board_volts, drive=1.0, resistance=R_BOARD):
    """Currents into the DC blocks, frequency x port x drive: each drive less its board resistor's current."""
    return drive * np.eye(board_volts.shape[1]) - board_volts / resistance


def network(frequency, volts, currents, name, z0=R_BOARD):
    """The Network whose port voltages and inflowing currents over independent drives are given:
    S = B A^-1 of the waves A = V + z0 I and B = V - z0 I, which holds where Z or Y would not exist
    (a die with no common-mode path has no Z)."""
    incident, reflected = volts + z0 * currents, volts - z0 * currents
    if np.any(np.abs(np.linalg.det(incident)) < 1e-12 * np.abs(incident).max(axis=(1, 2)) ** incident.shape[1]):
        raise MeasureError(f"{name}: the drives are not independent at some frequency")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=reflected @ np.linalg.inv(incident), z0=z0, name=name)


def differential(single_ended):
    """Mixed-mode copy of the IFP, IFN, RFOUT network: port 0 differential (100 ohm), 1 common (25 ohm), 2 RFOUT."""
    mixed = single_ended.copy()
    mixed.se2gmm(p=1)
    return mixed


def value_at(frequency, values, target):
    """The value at a frequency of the sweep's own grid."""
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasureError(f"{target:.6g} Hz is not a point of the sweep")
    return values[index]


def db(values):
    return 20 * np.log10(np.abs(values))


def band_edges(frequency, return_loss, centre, floor=RETURN_LOSS_FLOOR):
    """(low, high, low_open, high_open): the edges around `centre` where the return loss (dB, positive)
    stays at or above `floor`, interpolated between points. An edge that reaches the sweep's end is that
    end, and flagged open. None if the return loss is below `floor` at `centre`."""
    index = int(np.argmin(np.abs(frequency - centre)))
    if return_loss[index] < floor:
        return None
    low = index
    while low > 0 and return_loss[low - 1] >= floor:
        low -= 1
    high = index
    while high < len(frequency) - 1 and return_loss[high + 1] >= floor:
        high += 1

    def crossing(inside, outside):
        share = (return_loss[inside] - floor) / (return_loss[inside] - return_loss[outside])
        return frequency[inside] + share * (frequency[outside] - frequency[inside])

    low_open, high_open = low == 0, high == len(frequency) - 1
    return (frequency[0] if low_open else crossing(low, low - 1),
            frequency[-1] if high_open else crossing(high, high + 1), low_open, high_open)


# FIGURES

def edge_figures(prefix, frequency, return_loss, centre, unit, scale):
    figures = {}
    edges = band_edges(frequency, return_loss, centre)
    if edges is None:
        figures[f"{prefix}_band"] = f"none: the return loss is under {RETURN_LOSS_FLOOR:g} dB at {centre / 1e9:g} GHz"
        return figures
    low, high, low_open, high_open = edges
    figures[f"{prefix}_band_low_{unit}"] = low / scale
    figures[f"{prefix}_band_high_{unit}"] = high / scale
    if low_open or high_open:
        ends = [word for word, flag in (("low", low_open), ("high", high_open)) if flag]
        figures[f"{prefix}_band_open"] = (f"the {ends[0]} edge is the sweep's end" if len(ends) == 1
                                          else "the low and high edges are the sweep's end")
    return figures


def sparams(folder):
    """|S11| (differential, 100 ohm) at 300 MHz and |S22| (50 ohm) at 5.2 GHz, at the pads and behind
    the board's DC blocks, with the 10 dB return-loss band around each. Writes the networks as
    Touchstone files into the run's folder: both planes' three-ports, and the pads' IF (differential)
    and RFOUT one-ports."""
    folder = Path(folder)
    frequency, runs = drive_runs(folder)
    board = stack(runs, BOARD_NODES)
    currents = port_currents(board)
    networks = {"pads": network(frequency, stack(runs, PAD_NODES), currents, "tabard_upmix_pads"),
                "board": network(frequency, board, currents, "tabard_upmix_board")}
    figures = {}
    for plane, single in networks.items():
        mixed = differential(single)
        s11, s22 = mixed.s[:, 0, 0], mixed.s[:, 2, 2]
        suffix = "" if plane == "pads" else "_board"
        figures[f"s11_db{suffix}"] = float(value_at(frequency, db(s11), F_IF))
        figures[f"s22_db{suffix}"] = float(value_at(frequency, db(s22), F_RF))
        figures.update(edge_figures(f"if{suffix}", frequency, -db(s11), F_IF, "mhz", 1e6))
        figures.update(edge_figures(f"rf{suffix}", frequency, -db(s22), F_RF, "ghz", 1e9))
        single.write_touchstone(str(folder / single.name))
        if plane == "pads":
            figures["scc11_db"] = float(value_at(frequency, db(mixed.s[:, 1, 1]), F_IF))
            for part, source, port in (("if_differential", mixed, 0), ("rfout", single, 2)):
                one = source.subnetwork([port])
                one.name = part
                one.write_touchstone(str(folder / part))
    return figures


def tone_phasor(samples, length, frequency):
    """Complex peak phasor (cosine reference) of the tone at `frequency` over a coherent window."""
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"{frequency:.6g} Hz is not coherent with a {length:.6g} s window")
    if round(cycles) >= len(samples) / 2:
        raise MeasureError(f"{frequency:.6g} Hz is above half the sample rate")
    return 2 * np.fft.rfft(samples)[int(round(cycles))] / len(samples)


def rfout_probe(folder, frequency=F_RF):
    """S22 at 5.2 GHz with the LO switching: the phasors of a small probe tone driven into the board
    side of RFOUT's DC block (its current through a 0 V source), at the pad and behind the block."""
    data = read_wrdata(Path(folder) / "rfout_probe.dat")
    for name in ("v(rfout)", "v(rfload)", "i(vprobe)"):
        if name not in data:
            raise MeasureError(f"rfout_probe.dat has no {name}")
    end = data["time"][-1]
    points = int(round(WINDOW / 5e-12))
    phasors = {name: tone_phasor(window(data["time"], data[name], end - WINDOW, WINDOW, points), WINDOW, frequency)
               for name in ("v(rfout)", "v(rfload)", "i(vprobe)")}
    drive = phasors["i(vprobe)"]
    if abs(drive) < 1e-9:
        raise MeasureError("the probe drove no current at RFOUT")
    current = drive - phasors["v(rfload)"] / R_BOARD
    figures = {}
    for suffix, node in (("", "v(rfout)"), ("_board", "v(rfload)")):
        impedance = phasors[node] / current
        figures[f"s22_db{suffix}"] = float(db((impedance - R_BOARD) / (impedance + R_BOARD)))
    figures["probe_at_load_dbm"] = 10 * math.log10(abs(phasors["v(rfload)"]) ** 2 / (2 * R_BOARD) / 1e-3)
    return figures


BENCHES = {"sparams": sparams, "rfout_probe": rfout_probe}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m measure.ports {'|'.join(BENCHES)} [FOLDER]")
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.ports {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"* {name}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
