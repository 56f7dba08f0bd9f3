"""Tests of measure/ports.py: port networks of known loads, band edges, probe phasors and bad input."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure import ports

C_IF, C_RF = 100e-12, 20e-12  # the board's DC blocks


def solve_board(frequency, loads):
    """Node voltages of the sparams bench around a known die, for each of the three 1 A drives.

    Nodes: bp, bn, rfload (board side), ifp, ifn, rfout (pads). loads: admittance elements of the die
    as (node a, node b or None, impedance function of w)."""
    nodes = ["v(xboard.xif.bp)", "v(xboard.xif.bn)", "v(rfload)", "v(ifp)", "v(ifn)", "v(rfout)"]
    runs = [{} for _ in range(3)]
    for run in runs:
        for node in nodes:
            run[node] = np.zeros(len(frequency), complex)
    for index, f in enumerate(frequency):
        w = 2 * math.pi * f
        y = np.zeros((6, 6), complex)

        def add(a, b, admittance):
            y[a, a] += admittance
            if b is not None:
                y[b, b] += admittance
                y[a, b] -= admittance
                y[b, a] -= admittance

        for k in range(3):
            add(k, None, 1 / 50)
        add(0, 3, 1j * w * C_IF)
        add(1, 4, 1j * w * C_IF)
        add(2, 5, 1j * w * C_RF)
        for a, b, impedance in loads:
            add(a, b, 1 / impedance(w))
        for drive in range(3):
            current = np.zeros(6, complex)
            current[drive] = 1
            volts = np.linalg.solve(y, current)
            for node, value in zip(nodes, volts):
                runs[drive][node][index] = value
    return nodes, runs


def write_ac(path, frequency, vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    columns = [frequency] + [part for values in vectors.values() for part in (values.real, values.imag)]
    rows = np.column_stack(columns)
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{v:.15e}" for v in row) for row in rows]) + "\n")


def write_bench(folder, loads, frequency=None):
    frequency = np.arange(1, 1201) * 10e6 if frequency is None else frequency
    _, runs = solve_board(frequency, loads)
    for k, run in enumerate(runs):
        write_ac(folder / f"sparams_drive{k + 1}.dat", frequency, run)
    return frequency


# IFP=3, IFN=4, RFOUT=5: 150 ohm across the IF pads, 30 ohm from RFOUT to ground.
KNOWN_DIE = [(3, 4, lambda w: 150.0), (5, None, lambda w: 30.0)]


def test_sparams_known_loads_at_the_pads(tmp_path):
    # Differential 150 ohm against 100 ohm: 0.2, -13.98 dB; 30 ohm against 50 ohm: -0.25, -12.04 dB.
    write_bench(tmp_path, KNOWN_DIE)
    figures = ports.sparams(tmp_path)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-3)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-3)
    # Resistive loads: the return loss holds over the whole sweep at the pads.
    assert figures["if_band_open"] == "the low and high edges are the sweep's end"
    assert (tmp_path / "if_differential.s1p").is_file() and (tmp_path / "rfout.s1p").is_file()
    assert (tmp_path / "tabard_upmix_pads.s3p").is_file() and (tmp_path / "tabard_upmix_board.s3p").is_file()


def test_sparams_board_plane_keeps_the_dc_blocks(tmp_path):
    frequency = write_bench(tmp_path, KNOWN_DIE)
    figures = ports.sparams(tmp_path)
    w_if, w_rf = 2 * math.pi * 300e6, 2 * math.pi * 5.2e9
    z_if = 150 + 2 / (1j * w_if * C_IF)
    z_rf = 30 + 1 / (1j * w_rf * C_RF)
    assert figures["s11_db_board"] == pytest.approx(20 * math.log10(abs((z_if - 100) / (z_if + 100))), abs=1e-3)
    assert figures["s22_db_board"] == pytest.approx(20 * math.log10(abs((z_rf - 50) / (z_rf + 50))), abs=1e-3)
    # The 20 pF block lifts the RF return loss over 10 dB only above about 600 MHz: its low edge is
    # inside the sweep and where |Gamma| of 30 ohm + 1/(jwC) reaches 0.316.
    low = figures["rf_board_band_low_ghz"] * 1e9
    z_low = 30 + 1 / (1j * 2 * math.pi * low * C_RF)
    assert abs((z_low - 50) / (z_low + 50)) == pytest.approx(10 ** (-10 / 20), abs=2e-3)
    assert frequency[0] < low < 1e9


def test_sparams_unbalanced_die_keeps_its_sign(tmp_path):
    # IFP and IFN each to ground, 40 and 60 ohm: Sdd11 = (G40 + G60) / 2 = -0.0101 (-39.9 dB), where
    # a swapped IFN sign would read (G40 - G60) / 2 = -0.101 (-19.9 dB).
    write_bench(tmp_path, [(3, None, lambda w: 40.0), (4, None, lambda w: 60.0), (5, None, lambda w: 30.0)])
    figures = ports.sparams(tmp_path)
    expected = ((40 - 50) / 90 + (60 - 50) / 110) / 2
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(expected)), abs=0.01)


def test_sparams_missing_drive_fails(tmp_path):
    write_bench(tmp_path, KNOWN_DIE)
    (tmp_path / "sparams_drive3.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        ports.sparams(tmp_path)


def test_sparams_garbled_input_fails(tmp_path):
    write_bench(tmp_path, KNOWN_DIE)
    path = tmp_path / "sparams_drive2.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numbers"):
        ports.sparams(tmp_path)


def test_read_ac_refuses_unpaired_columns(tmp_path):
    path = tmp_path / "one.dat"
    path.write_text("frequency v(a) v(a) v(b)\n1e9 1 0 2\n2e9 1 0 2\n")
    with pytest.raises(MeasureError, match="pairs"):
        ports.read_ac(path)


def test_sweep_without_the_frequency_fails(tmp_path):
    write_bench(tmp_path, KNOWN_DIE, frequency=np.arange(1, 601) * 7e6)
    with pytest.raises(MeasureError, match="not a point of the sweep"):
        ports.sparams(tmp_path)


def test_band_edges_known_crossings():
    # Return loss 20 dB at 1 GHz, falling 1 dB each 50 MHz: under 10 dB beyond 0.5 and 1.5 GHz.
    frequency = np.arange(1, 301) * 10e6
    return_loss = 20 - np.abs(frequency - 1e9) / 50e6
    low, high, low_open, high_open = ports.band_edges(frequency, return_loss, 1e9)
    assert low == pytest.approx(0.5e9, rel=1e-9) and high == pytest.approx(1.5e9, rel=1e-9)
    assert not low_open and not high_open


def test_band_edges_open_at_the_sweep_end_and_none_below_floor():
    frequency = np.arange(1, 301) * 10e6
    return_loss = 20 - (frequency - 10e6) / 100e6   # 10 dB reached at 1.01 GHz, above the floor below it
    low, high, low_open, high_open = ports.band_edges(frequency, return_loss, 300e6)
    assert low == frequency[0] and low_open
    assert high == pytest.approx(1.01e9, rel=1e-9) and not high_open
    assert ports.band_edges(frequency, return_loss, 2e9) is None


def test_tone_phasor_known_answer():
    t = np.arange(2000) * 5e-12
    samples = 0.3 * np.cos(2 * np.pi * 5.2e9 * t + 0.7) + 0.1 * np.cos(2 * np.pi * 4.9e9 * t) + 1.2
    phasor = ports.tone_phasor(samples, 10e-9, 5.2e9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-9)


def probe_run(path, z_pad, amplitude=0.4e-3):
    # The bench's probe into rfload beside 50 ohm, 20 pF to the pad, z_pad beyond; an LO tone besides.
    w = 2 * math.pi * 5.2e9
    z_block = 1 / (1j * w * C_RF)
    v_load = amplitude / (1 / 50 + 1 / (z_block + z_pad))
    v_pad = v_load * z_pad / (z_block + z_pad)
    t = np.arange(0, 15e-9 + 1e-12, 1e-12)
    lo = 0.01 * np.cos(2 * np.pi * 4.9e9 * t)

    def wave(phasor):
        return abs(phasor) * np.cos(w * t + np.angle(phasor))

    columns = {"time": t, "v(rfout)": 1.6 + wave(v_pad) + lo, "v(rfload)": wave(v_load) + lo,
               "i(vprobe)": wave(amplitude + 0j)}
    rows = np.column_stack(list(columns.values()))
    path.write_text("\n".join([" ".join(columns)] + [" ".join(f"{v:.12e}" for v in row) for row in rows]) + "\n")


def test_rfout_probe_known_impedance(tmp_path):
    z_pad = 30 + 12j
    probe_run(tmp_path / "rfout_probe.dat", z_pad)
    figures = ports.rfout_probe(tmp_path)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(abs((z_pad - 50) / (z_pad + 50))), abs=0.01)
    z_board = z_pad + 1 / (1j * 2 * math.pi * 5.2e9 * C_RF)
    assert figures["s22_db_board"] == pytest.approx(20 * math.log10(abs((z_board - 50) / (z_board + 50))), abs=0.01)


def test_rfout_probe_without_current_fails(tmp_path):
    probe_run(tmp_path / "rfout_probe.dat", 30 + 0j, amplitude=0.0)
    with pytest.raises(MeasureError, match="no current"):
        ports.rfout_probe(tmp_path)
