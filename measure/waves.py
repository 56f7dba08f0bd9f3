"""Reading ngspice's wrdata files and measuring tones on a coherent window.

The benches write their vectors with `set wr_singlescale` and `set wr_vecnames`: one header line
of names (the first is time) and one row of numbers a time point.
"""

import math
from pathlib import Path

import numpy as np

from . import MeasureError

R_LOAD = 50.0  # ohm: the RF load of the benches


def read_table(path, least_rows=2):
    """(lower-case column names, rows) of a wrdata file: one header line of names, then rows of
    numbers, every one finite. Raises MeasureError on any fault."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < least_rows + 1:
        raise MeasureError(f"{path}: fewer than {least_rows} rows of data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a row is not numbers ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, rows


def read_wrdata(path):
    """{name: array} of a wrdata file; the time column is 'time'. Raises MeasureError on any fault."""
    path = Path(path)
    names, rows = read_table(path)
    # ngspice may repeat the time column between groups of vectors; a repeat must equal the first.
    repeats = [index for index, name in enumerate(names) if name == "time" and index > 0]
    for index in repeats:
        if not np.array_equal(rows[:, index], rows[:, 0]):
            raise MeasureError(f"{path}: a repeated time column differs from the first")
    keep = [index for index in range(len(names)) if index not in repeats]
    names, rows = [names[index] for index in keep], rows[:, keep]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header {names[:4]} is not time and distinct vector names")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name: rows[:, index] for index, name in enumerate(names)}


def window(time, values, start, length, points):
    """values resampled on `points` uniform steps over [start, start + length), by linear interpolation.

    The source must cover the window and have at least as many points in it as asked for.
    """
    if start < time[0] - 1e-15 or start + length > time[-1] + 1e-15:
        raise MeasureError(f"the window {start:.4g}-{start + length:.4g} s is not inside the run {time[0]:.4g}-{time[-1]:.4g} s")
    inside = np.count_nonzero((time >= start) & (time < start + length))
    if inside < points:
        raise MeasureError(f"the window holds {inside} time points, fewer than the {points} asked for")
    grid = start + np.arange(points) * (length / points)
    return np.interp(grid, time, values)


def grid_samples(time, values, start, length, step):
    """values at the run's own time points on the grid start + k step over [start, start + length).

    Nothing is interpolated: the run must have landed on every sample time (to within 1e-6 of a
    step, where a breakpoint puts it). The solver may add a point a few fs beside a sample time; the
    point nearest the sample time is taken.
    """
    count = int(round(length / step))
    if count < 2 or abs(count * step - length) > 1e-6 * step:
        raise MeasureError(f"a {length:.6g} s window is not a whole number of {step:.6g} s steps")
    position = (np.asarray(time) - start) / step
    nearest = np.round(position)
    distance = np.abs(position - nearest)
    samples = np.full(count, np.nan)
    best = np.full(count, np.inf)
    for point in np.nonzero((distance < 1e-6) & (nearest >= 0) & (nearest < count))[0]:
        k = int(nearest[point])
        if distance[point] < best[k]:
            best[k], samples[k] = distance[point], values[point]
    landed = np.count_nonzero(np.isfinite(best))
    if landed != count:
        raise MeasureError(f"the run lands on {landed} of the {count} sample times of its window: "
                           "the solver did not keep the sample grid")
    return samples


def tone_phasor(samples, length, frequency):
    """Complex peak phasor of the tone at `frequency` in uniform samples over a window of `length`
    seconds, its phase that of a cosine at the window's start.

    The window must hold a whole number of the tone's periods (coherent), so no leakage window is used.
    """
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"{frequency:.6g} Hz is not coherent with a {length:.6g} s window ({cycles:.6g} cycles)")
    points = len(samples)
    if round(cycles) >= points / 2:
        raise MeasureError(f"{frequency:.6g} Hz is above half the sample rate")
    spectrum = np.fft.rfft(samples) / points
    return 2 * complex(spectrum[int(round(cycles))])


def tone_amplitude(samples, length, frequency):
    """Peak amplitude of the tone at `frequency` in uniform samples over a coherent window of `length` seconds."""
    return abs(tone_phasor(samples, length, frequency))


def dbm(amplitude, resistance=R_LOAD):
    """Power in dBm of a sine of peak `amplitude` volts across `resistance` ohms."""
    if amplitude <= 0:
        return -math.inf
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def tones_dbm(path, node, start, length, frequencies, points=None, resistance=R_LOAD):
    """{frequency: dBm} of the named vector's tones in a wrdata file over a coherent window."""
    data = read_wrdata(path)
    if node.lower() not in data:
        raise MeasureError(f"{path}: no vector {node}; it holds {', '.join(list(data)[1:])}")
    points = points or int(round(length / 5e-12))
    samples = window(data["time"], data[node.lower()], start, length, points)
    return {f: dbm(tone_amplitude(samples, length, f), resistance) for f in frequencies}


def phasors(path, nodes, length, frequency, points=None):
    """{node: complex peak phasor} at `frequency` of the named vectors of a wrdata file, over the
    run's last `length` seconds (a coherent window)."""
    data = read_wrdata(path)
    end = data["time"][-1]
    points = points or int(round(length / 5e-12))
    result = {}
    for node in nodes:
        if node.lower() not in data:
            raise MeasureError(f"{path}: no vector {node}; it holds {', '.join(list(data)[1:])}")
        samples = window(data["time"], data[node.lower()], end - length, length, points)
        result[node] = tone_phasor(samples, length, frequency)
    return result


def line_spectrum(samples, length, top, resistance=R_LOAD):
    """(frequencies, dBm) of every bin of a coherent window from DC up to `top`, bins 1/length apart.

    A bin's power is that of its sine in `resistance`; the DC bin's is the mean squared over it.
    Bins with nothing in them are -inf.
    """
    points = len(samples)
    bins = int(round(top * length))
    if bins < 1 or abs(top * length - bins) > 1e-6:
        raise MeasureError(f"{top:.6g} Hz is not a bin of a {length:.6g} s window")
    if bins >= points / 2:
        raise MeasureError(f"{top:.6g} Hz is above half the sample rate of {points} points in {length:.6g} s")
    spectrum = np.abs(np.fft.rfft(samples)[:bins + 1]) / points
    watts = 2 * spectrum**2 / resistance
    watts[0] = spectrum[0] ** 2 / resistance
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(watts / 1e-3)
    return np.arange(bins + 1) / length, levels
