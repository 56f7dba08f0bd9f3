"""The mixer's equations: IF transconductor, switching quad, LC current combiner, follower.

Every quantity is a peak amplitude or a complex phasor in SI units. Powers are in watts until
they are turned into dBm.
"""

import math

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0  # K, the noise figure's reference temperature
R_LOAD = 50.0  # the RF load
R_SOURCE = 100.0  # the IF source, differential
C_BLOCK = 100e-12  # the bench's IF DC blocks, one a side
F_IF, F_LO = 300e6, 4.9e9


class ModelError(Exception):
    pass


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def watts(dbm_value):
    return 1e-3 * 10 ** (dbm_value / 10)


# IF TRANSCONDUCTOR

def odd_fit(v, y, span):
    """(c1, c3) of y - y(0) = c1 v + c2 v^2 + c3 v^3 + c4 v^4 + c5 v^5 over |v| <= span."""
    inside = np.abs(v) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 11:
        raise ModelError(f"fewer than 11 sweep points within +-{span} V")
    coefficients = np.polyfit(v[inside], y[inside], 5)
    return coefficients[4], coefficients[2]


def even_fit(amplitudes, gains, order=3):
    """Complex c_n of g(A) / g(0) = 1 + c_1 A^2 + c_2 A^4 + c_3 A^6, from gains measured at amplitudes.

    g(0) is taken from the fit itself (the smallest amplitude need not be zero). An even series keeps
    the curve smooth at small A, so a two-tone through it shows third-order products falling 3 dB
    for each dB of drive, which a piecewise-linear table would not. Each point's residual is weighed
    against its own compression (divided by A^2), so that the small drives, where a two-tone's IM3
    is read, fix c_1 and the large drives fix the higher terms; an unweighted fit let the top points
    set c_1 and put the model's small-signal OIP3 2 to 4 dB off the transistors' (design notes).
    """
    if len(amplitudes) < order + 2:
        raise ModelError(f"{len(amplitudes)} amplitudes cannot fix a gain curve of order {order}")
    amplitudes = np.asarray(amplitudes, float)
    if np.min(np.abs(amplitudes)) <= 0:
        raise ModelError("a gain curve's amplitudes must all be above zero")
    # scaled to the largest, so that currents in amperes fit as well as volts
    scale = float(np.max(np.abs(amplitudes)))
    x = (amplitudes / scale) ** 2
    basis = np.array([x ** n for n in range(order + 1)]).T / x[:, None]
    coefficients, *_ = np.linalg.lstsq(basis.astype(complex), np.asarray(gains, complex) / x, rcond=None)
    if abs(coefficients[0]) == 0:
        raise ModelError("a gain curve has no small-signal gain")
    return coefficients[1:] / coefficients[0] / scale ** (2 * np.arange(1, order + 1))


def source_impedance(frequency):
    """The IF source's differential impedance: 2 x 50 ohm and the two DC blocks in series."""
    return R_SOURCE + 2 / (2j * math.pi * frequency * C_BLOCK)


def input_divider(z_pads, frequency=F_IF):
    """vid over the source's open-circuit voltage.

    z_pads is the differential impedance seen by a current into the pads with the source attached
    and silent (the chip and the source in parallel), so vid / v_oc = z_pads / z_source.
    """
    return z_pads / source_impedance(frequency)


def open_circuit_volts(pavail_dbm):
    """Peak differential open-circuit voltage of the IF source at its available power."""
    return math.sqrt(8 * R_SOURCE * watts(pavail_dbm))


# SWITCHING QUAD

def switching_waveform(i_plus, i_minus, id_plus, id_minus):
    """s(t): the quad's differential output current per unit of differential input current."""
    if abs(id_plus - id_minus) < 1e-9:
        raise ModelError("the two input offsets give the same if_gm current")
    return (i_plus - i_minus) / (id_plus - id_minus)


def harmonic(time, values, frequency):
    """Complex Fourier coefficient c_1 of values over whole periods (values = sum c_n e^{j n w t})."""
    periods = (time[-1] - time[0]) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ModelError(f"the window holds {periods:.4f} periods of {frequency:.4g} Hz, not a whole number")
    phase = np.exp(-2j * math.pi * frequency * (time - time[0]))
    return np.trapezoid(values * phase, time) / (time[-1] - time[0])


def line_fit(time, values, frequencies):
    """{frequency: complex c_1} of the given lines in values, by least squares over the window, each
    phase that at the window's start.

    The window need not hold whole periods of every line, as long as the lines given are every line
    of any size and stand at least 1 / window apart. Samples are weighted by the time they stand
    for, so the solver's own uneven steps are taken as they are; a mean and a slope are fitted too.
    """
    t = np.asarray(time, float) - time[0]
    weight = np.zeros_like(t)
    weight[:-1] += np.diff(t) / 2
    weight[1:] += np.diff(t) / 2
    frequencies = list(frequencies)
    columns = [np.ones_like(t), t - t.mean()]
    for f in frequencies:
        columns += [np.cos(2 * math.pi * f * t), np.sin(2 * math.pi * f * t)]
    basis = np.array(columns).T * np.sqrt(weight)[:, None]
    if basis.shape[0] < 2 * basis.shape[1]:
        raise ModelError(f"{basis.shape[0]} points cannot fit {len(frequencies)} lines")
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values, float) * np.sqrt(weight), rcond=None)
    return {f: (coefficients[2 + 2 * k] - 1j * coefficients[3 + 2 * k]) / 2 for k, f in enumerate(frequencies)}


def mean_square(time, values):
    return np.trapezoid(values ** 2, time) / (time[-1] - time[0])


# LC CURRENT COMBINER

def shunt(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.array([[one, zero], [admittance, one]]).transpose(2, 0, 1)


def series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.array([[one, impedance], [zero, one]]).transpose(2, 0, 1)


def inductor_impedance(frequency, inductance, resistance):
    return resistance + 2j * math.pi * frequency * inductance


def node_admittances(z_matrix, z_inductor):
    """The combiner's surroundings as a pi network, from the impedance matrix of CP and CN.

    z_matrix (N x 2 x 2) is measured with the two L_S in place; taking them out leaves the node
    admittances to ground of CP and CN (devices, wiring, the common-mode branch, every load on CN)
    and the series admittance between them (C_1 with the common-mode branch's bridge).
    Returns (y_p, y_series, y_n).
    """
    y = np.linalg.inv(z_matrix)
    y[:, 0, 0] -= 1 / z_inductor
    y[:, 1, 1] -= 1 / z_inductor
    y_series = -(y[:, 0, 1] + y[:, 1, 0]) / 2
    return y[:, 0, 0] - y_series, y_series, y[:, 1, 1] - y_series


def combiner_abcd(z_inductor, y_p, y_series, y_n):
    """The reference paper's combiner (shunt L_S, series C_1, shunt L_S; section III, eq. 1) with
    the node admittances beside each L_S and C_1 widened to the whole series branch."""
    return shunt(1 / z_inductor + y_p) @ series(1 / y_series) @ shunt(1 / z_inductor + y_n)


def combiner_network(frequency, abcd):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=skrf.network.a2s(abcd, 50), name="combiner")


def combiner_transimpedance(abcd):
    """V(CN) per unit of the quad's differential current, and Z_out (paper, section III, Fig. 3).

    The quad draws +i/2 from CP and -i/2 from CN. The Norton source at CN is I_out = J_CP / D + J_CN
    and its impedance Z_out = D / C, so V(CN) = i (1 - 1/D) Z_out / 2 (current doubling: D = -1 at w_R).
    """
    c, d = abcd[:, 1, 0], abcd[:, 1, 1]
    z_out = d / c
    return (1 - 1 / d) * z_out / 2, z_out


def resonance(frequency, values):
    """The frequency of |values|'s peak, refined by a parabola through its three highest points."""
    magnitude = np.abs(values)
    k = int(np.argmax(magnitude))
    if k in (0, len(magnitude) - 1):
        raise ModelError(f"the combiner's peak lies at the sweep's edge ({frequency[k] / 1e9:.3f} GHz)")
    a, b, c = magnitude[k - 1:k + 2]
    step = frequency[k + 1] - frequency[k]
    return frequency[k] + step * 0.5 * (a - c) / (a - 2 * b + c)


# CHAIN

class Chain:
    """The chain's small-signal links at one corner.

    gm_curve (v, i): if_gm's differential collector current against vid, through the quad held switched.
    divider: vid / v_oc at the IF. s1: the quad's c_1 at the LO (ideal switching 2/pi).
    frequency, z_nodes, follower_gain: the impedance matrix of CP and CN (combiner, node
    admittances and loads) and the follower's small-signal V(load) / V(CN), over the RF sweep.
    """

    def __init__(self, gm_curve, divider, s1, frequency, z_nodes, follower_gain):
        self.gm_v, self.gm_i = (np.asarray(a, float) for a in gm_curve)
        self.divider, self.s1 = divider, s1
        self.frequency = np.asarray(frequency, float)
        self.z_nodes = np.asarray(z_nodes)
        self.transimpedance = (self.z_nodes[:, 1, 1] - self.z_nodes[:, 1, 0]) / 2
        self.follower_gain = np.asarray(follower_gain)
        self.gm, self.a3 = odd_fit(self.gm_v, self.gm_i - np.interp(0, self.gm_v, self.gm_i), 0.06)

    def at(self, values, frequency):
        if frequency < self.frequency[0] or frequency > self.frequency[-1]:
            raise ModelError(f"{frequency / 1e9:.3f} GHz is outside the RF sweep")
        return np.interp(frequency, self.frequency, values.real) + 1j * np.interp(frequency, self.frequency, values.imag)

    def voltage_gain(self, frequency):
        """V(load) per volt of the IF source's open-circuit voltage, at an RF frequency (USB)."""
        return (abs(self.divider) * self.gm * abs(self.s1) * abs(self.at(self.transimpedance, frequency))
                * abs(self.at(self.follower_gain, frequency)))

    def gain_db(self, frequency=F_LO + F_IF):
        """Conversion gain: RF power into 50 ohm over the IF source's available power."""
        k = self.voltage_gain(frequency)
        return 10 * math.log10(k ** 2 * 8 * R_SOURCE / (2 * R_LOAD))


class Mixer(Chain):
    """The chain of the four blocks at one corner, with the large-signal curves.

    combiner_rf (i, g): V(CN) / i at 5.2 GHz against the quad's differential input current i (peak)
    at 300 MHz, the LO switching: the quad and the combiner node together.
    follower_rf (a, g): the follower's complex gain V(load) / V(CN) at 5.2 GHz against CN's amplitude.
    The other arguments are the Chain's.
    """

    def __init__(self, gm_curve, combiner_rf, follower_rf, divider, s1, frequency, z_nodes, follower_gain):
        super().__init__(gm_curve, divider, s1, frequency, z_nodes, follower_gain)
        currents, gains = (np.asarray(a) for a in combiner_rf)
        self.combiner_top = float(np.max(currents))
        self.combiner_fit = even_fit(currents.astype(float), gains)
        amplitudes, gains = (np.asarray(a) for a in follower_rf)
        self.follower_top = float(np.max(amplitudes))
        self.follower_fit = even_fit(amplitudes.astype(float), gains)
        # CN volts per ampere of the quad's input current, to take CN's envelope back to that current
        self.cn_per_amp = abs(self.s1) * abs(self.at(self.transimpedance, F_LO + F_IF))

    def _gm(self, vid):
        return np.interp(vid, self.gm_v, self.gm_i) - np.interp(0, self.gm_v, self.gm_i)

    def _combiner(self, current):
        """The quad and combiner's relative gain at each instant, from the quad's input current envelope.

        The run reaches 90 % of the largest current that if_gm gives; above it the run's last gain is held.
        """
        current = np.minimum(current, self.combiner_top)
        return 1 + sum(c * current ** (2 * n + 2) for n, c in enumerate(self.combiner_fit))

    def _follower(self, envelope):
        """The follower's relative gain at each instant, from the amplitude of CN's RF envelope."""
        magnitude = np.abs(envelope)
        if np.max(magnitude) > self.follower_top:
            raise ModelError("CN's swing leaves the follower's RF run")
        return 1 + sum(c * magnitude ** (2 * n + 2) for n, c in enumerate(self.follower_fit))

    def tones(self, if_tones, pavail_dbm_each, points=4096, window=40e-9):
        """{RF frequency: load dBm} for IF tones of equal available power through the chain.

        if_gm acts on the IF waveform; the quad multiplies it by 2 |s1| cos(w_LO t) (harmonics of
        the LO left out), and CN's lines are the combiner's transimpedance times that current, line
        by line. CN's RF lines, as their analytic signal, are then scaled by the combiner run's
        relative gain at the quad's input current (the upper sideband's envelope over the chain's
        CN volts per ampere), and by the follower's at CN's envelope. The follower's small-signal response is applied after it.
        """
        time = np.arange(points) * window / points
        v_oc = open_circuit_volts(pavail_dbm_each)
        vid = sum(abs(self.divider) * v_oc * np.cos(2 * math.pi * f * time) for f in if_tones)
        i_rf = self._gm(vid) * 2 * abs(self.s1) * np.cos(2 * math.pi * F_LO * time)
        bins = np.fft.rfftfreq(points, window / points)
        inside = np.nonzero((bins >= self.frequency[0]) & (bins <= self.frequency[-1]))[0]
        transimpedance = np.array([self.at(self.transimpedance, bins[b]) for b in inside])
        lines = np.zeros(points, complex)
        lines[inside] = 2 * transimpedance * np.fft.rfft(i_rf)[inside]
        analytic = np.fft.ifft(lines)
        # the quad's input current is taken from CN's upper sideband alone, so that its envelope
        # carries the combiner's delay but not the beat with the image, which the combiner run holds
        upper = np.fft.ifft(np.where(np.arange(points) * (1 / window) > F_LO, lines, 0))
        cn = analytic * self._combiner(np.abs(upper) / self.cn_per_amp)
        out = np.fft.fft(cn * self._follower(cn)) / points
        result = {}
        for k in inside:
            amplitude = abs(out[k] * self.at(self.follower_gain, bins[k]))
            result[round(bins[k] / 1e6) * 1e6] = dbm(amplitude ** 2 / (2 * R_LOAD)) if amplitude > 0 else -math.inf
        return result

    def oip3_dbm(self, pavail_dbm_each=-30, spacing=50e6):
        """OIP3 from a two-tone at F_IF -+ spacing/2: P + (P - P_IM3) / 2, the worse of the two sides."""
        f1, f2 = F_IF - spacing / 2, F_IF + spacing / 2
        lines = self.tones([f1, f2], pavail_dbm_each)
        rf = [F_LO + f1, F_LO + f2]
        im3 = [F_LO + 2 * f1 - f2, F_LO + 2 * f2 - f1]
        sides = [lines[rf[k]] + (lines[rf[k]] - lines[im3[k]]) / 2 for k in range(2)]
        return min(sides)

    def output_dbm(self, pavail_dbm):
        return self.tones([F_IF], pavail_dbm)[F_LO + F_IF]

    def op1db_dbm(self, start_dbm=-50, stop_dbm=5, step_db=0.25):
        """Output power where the gain has fallen 1 dB below its small-signal value."""
        small = self.output_dbm(start_dbm) - start_dbm
        previous = None
        for level in np.arange(start_dbm, stop_dbm + step_db / 2, step_db):
            try:
                out = self.output_dbm(level)
            except ModelError:
                break
            drop = small - (out - level)
            if drop >= 1:
                if previous is None:
                    raise ModelError("compressed by 1 dB at the first level")
                (p_level, p_out, p_drop) = previous
                share = (1 - p_drop) / (drop - p_drop)
                return p_out + share * (out - p_out)
            previous = (level, out, drop)
        raise ModelError(f"no 1 dB compression up to {stop_dbm} dBm available IF within the DC sweeps")


# NOISE

def noise_figure_dsb_db(output_noise_v2, path_gain, gain_db, temperature):
    """DSB noise figure estimate from a .noise run with the quad held switched.

    output_noise_v2: V^2/Hz at the load with every device and the source noisy, at the corner's
    temperature; path_gain: V(load) per volt of source open-circuit voltage through the static path,
    at the same frequency. The source's own share at the corner's temperature is taken out, so what
    is left is the noise the circuit adds. For noise that is white at the quad's input, a static
    switch passes what the switching quad folds in from every LO harmonic (the sum of |c_n|^2 is the
    mean square of s(t), 1 for a hard switch), so that share stands for the switching circuit. The
    quad's own noise in its transitions is not counted. The source is counted in the wanted band and
    its image, kT0 G each.
    """
    source = 4 * BOLTZMANN * temperature * R_SOURCE * abs(path_gain) ** 2
    added = (output_noise_v2 - source) / R_LOAD
    if added <= 0:
        raise ModelError("the circuit's own output noise is not above the source's share")
    gain = 10 ** (gain_db / 10)
    return 10 * math.log10(1 + added / (2 * BOLTZMANN * T0 * gain))
