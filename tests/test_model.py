import json
import math
import re

import numpy as np
import pytest

from model import __main__ as model_bench
from model import blocks
from model.mixer import (BOLTZMANN, F_IF, F_LO, R_LOAD, R_SOURCE, T0, Chain, Mixer, ModelError, combiner_abcd, even_fit,
                         combiner_transimpedance, harmonic, inductor_impedance, input_divider, mean_square,
                         line_fit, node_admittances, noise_figure_dsb_db, odd_fit, open_circuit_volts,
                         resonance, source_impedance, switching_waveform)

L_S, Q = 2.3e-9, 10
F_R = 5.2e9


def r_s(frequency=F_R):
    return 2 * math.pi * frequency * L_S / Q


# IF TRANSCONDUCTOR

def test_odd_fit_recovers_both_terms():
    v = np.linspace(-0.1, 0.1, 101)
    c1, c3 = odd_fit(v, 0.0128 * v - 0.0175 * v ** 3 + 1e-6 * v ** 2, 0.06)
    assert c1 == pytest.approx(0.0128, rel=1e-6)
    assert c3 == pytest.approx(-0.0175, rel=1e-4)


def test_odd_fit_needs_points():
    with pytest.raises(ModelError):
        odd_fit(np.linspace(-1, 1, 5), np.zeros(5), 0.06)


def test_input_divider_of_a_matched_chip_is_near_half():
    z_source = source_impedance(F_IF)
    z_chip = 100.0
    z_pads = z_chip * z_source / (z_chip + z_source)
    assert abs(input_divider(z_pads)) == pytest.approx(abs(z_chip / (z_chip + z_source)), rel=1e-12)
    assert abs(input_divider(z_pads)) == pytest.approx(0.5, abs=0.01)


def test_open_circuit_volts_at_minus_30_dbm():
    assert open_circuit_volts(-30) == pytest.approx(0.02828, rel=1e-3)


# SWITCHING QUAD

def test_harmonic_of_a_square_wave_is_two_over_pi():
    time = np.linspace(0, 10 / F_LO, 20001)
    square = np.sign(np.cos(2 * math.pi * F_LO * time))
    assert abs(harmonic(time, square, F_LO)) == pytest.approx(2 / math.pi, rel=2e-3)
    assert mean_square(time, square) == pytest.approx(1, rel=1e-3)


def test_harmonic_of_a_cosine_is_half_its_amplitude():
    time = np.linspace(0, 3 / F_LO, 3001)
    assert abs(harmonic(time, 0.4 * np.cos(2 * math.pi * F_LO * time + 1), F_LO)) == pytest.approx(0.2, rel=1e-4)


def test_harmonic_refuses_a_partial_period():
    time = np.linspace(0, 2.5 / F_LO, 1001)
    with pytest.raises(ModelError):
        harmonic(time, np.ones_like(time), F_LO)


def test_line_fit_reads_lines_off_a_window_of_one_if_period():
    # one IF period holds 16.33 LO periods: no line but the IF's own is coherent, and the steps are uneven
    rng = np.random.default_rng(1)
    time = np.sort(rng.uniform(0, 1 / F_IF, 3000))
    lines = {F_LO + F_IF: 0.2 * np.exp(0.7j), F_LO - F_IF: 0.05 * np.exp(-1.2j), F_LO: 0.01, 2 * F_LO: 0.08j}
    values = 2.5 + 1e6 * time + sum((c * np.exp(2j * math.pi * f * time)).real for f, c in lines.items())
    frequencies = sorted({abs(n * F_LO + k * F_IF) for n in range(4) for k in range(-3, 4)} - {0.0})
    found = line_fit(time, values, frequencies)
    for f, c in lines.items():  # phases at the window's start
        assert found[f] == pytest.approx(c / 2 * np.exp(2j * math.pi * f * time[0]), abs=1e-6)
    assert abs(found[F_IF]) < 1e-6


def test_switching_waveform_sign_and_scale():
    s = switching_waveform(np.array([1e-3, -1e-3]), np.array([-1e-3, 1e-3]), 2e-3, -2e-3)
    assert s.tolist() == pytest.approx([0.5, -0.5])
    with pytest.raises(ModelError):
        switching_waveform(np.zeros(2), np.zeros(2), 1e-3, 1e-3)


# LC CURRENT COMBINER

def paper_network(frequency):
    c_1 = 1 / (2 * L_S * (2 * math.pi * F_R) ** 2)
    z_l = inductor_impedance(frequency, L_S, r_s())
    zero = np.zeros_like(frequency, dtype=complex)
    return combiner_abcd(z_l, zero, 2j * math.pi * frequency * c_1, zero)


def test_combiner_doubles_the_current_into_r_p_over_2():
    frequency = np.linspace(4e9, 6.5e9, 251)
    transimpedance, z_out = combiner_transimpedance(paper_network(frequency))
    k = int(np.argmin(np.abs(frequency - F_R)))
    r_p = r_s() * (1 + Q ** 2)
    assert z_out[k].real == pytest.approx(r_p / 2, rel=0.02)
    assert abs(transimpedance[k]) == pytest.approx(r_p / 2, rel=0.02)
    assert resonance(frequency, transimpedance) == pytest.approx(F_R, rel=0.01)


def test_node_admittances_recover_a_pi_network():
    frequency = np.linspace(4e9, 6.5e9, 11)
    omega = 2 * math.pi * frequency
    y_p, y_s, y_n = 1j * omega * 270e-15 + 1e-4, 1j * omega * 52e-15, 1j * omega * 320e-15 + 3e-4
    z_l = inductor_impedance(frequency, L_S, r_s())
    y = np.array([[y_p + y_s + 1 / z_l, -y_s], [-y_s, y_n + y_s + 1 / z_l]]).transpose(2, 0, 1)
    p, s, n = node_admittances(np.linalg.inv(y), z_l)
    assert np.allclose(p, y_p) and np.allclose(s, y_s) and np.allclose(n, y_n)


def test_resonance_at_the_edge_fails():
    with pytest.raises(ModelError):
        resonance(np.array([1.0, 2.0, 3.0]), np.array([3.0, 2.0, 1.0]))


# CHAIN

AMPLITUDES = np.array([0.02, 0.2, 0.35, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2])
CURRENTS = np.array([0.3e-3, 0.8e-3, 1.3e-3, 1.8e-3, 2.6e-3, 4e-3])


def differential(transimpedance):
    """An impedance matrix of CP and CN whose CN voltage is transimpedance x the quad's current."""
    t = np.asarray(transimpedance, dtype=complex)
    return np.array([[t, -t], [-t, t]]).transpose(2, 0, 1)


def mixer_of(gm=0.0128, a3=0.0, follower=0.6, compression=0.0, transimpedance=None, s1=0.58, divider=0.5,
             combiner=0.0):
    vid = np.linspace(-0.5, 0.5, 1001)
    frequency = np.linspace(4e9, 6.5e9, 51)
    if transimpedance is None:
        transimpedance = np.full(51, 400.0)
    return Mixer((vid, gm * vid + a3 * vid ** 3), (CURRENTS, 230 * np.exp(-0.3j) * (1 + combiner * CURRENTS ** 2)),
                 (AMPLITUDES, follower * (1 + compression * AMPLITUDES ** 2)), divider, s1, frequency,
                 differential(transimpedance), np.full(51, follower, dtype=complex))


def test_even_fit_recovers_a_cubic_curve():
    gains = 0.6 * (1 - 0.2 * AMPLITUDES ** 2 + 0.01 * AMPLITUDES ** 4)
    fit = even_fit(AMPLITUDES, gains)
    assert fit[0] == pytest.approx(-0.2, abs=1e-9) and fit[1] == pytest.approx(0.01, abs=1e-9)
    with pytest.raises(ModelError):
        even_fit(AMPLITUDES[:3], gains[:3])


def test_gain_of_a_linear_chain():
    mixer = mixer_of()
    voltage = 0.5 * 0.0128 * 0.58 * 400 * 0.6
    expected = 10 * math.log10(voltage ** 2 * 8 * R_SOURCE / (2 * R_LOAD))
    assert mixer.gain_db() == pytest.approx(expected, abs=1e-9)
    assert mixer.output_dbm(-30) - (-30) == pytest.approx(expected, abs=0.01)


def test_gain_falls_by_6_db_with_half_the_switching():
    assert mixer_of().gain_db() - mixer_of(s1=0.29).gain_db() == pytest.approx(6.02, abs=0.01)


def test_oip3_of_a_cubic_transconductor():
    gm, a3 = 0.0128, -0.0175
    amplitude = math.sqrt(4 / 3 * gm / -a3)  # vid at the intercept
    oip3 = 10 * math.log10((amplitude * gm * 0.58 * 400 * 0.6) ** 2 / (2 * R_LOAD) / 1e-3)
    assert mixer_of(gm=gm, a3=a3).oip3_dbm(-30) == pytest.approx(oip3, abs=0.1)
    # twice the a3 lowers it by 3 dB
    assert mixer_of(gm=gm, a3=2 * a3).oip3_dbm(-30) == pytest.approx(oip3 - 3.01, abs=0.1)


def test_oip3_of_a_compressing_follower():
    # g(A) = 1 - 0.2 A^2 is a cubic's describing function: its input intercept is A = sqrt(1 / 0.2)
    image_free = np.where(np.linspace(4e9, 6.5e9, 51) > 5e9, 400.0, 0.0)
    oip3 = 10 * math.log10((math.sqrt(5) * 0.6) ** 2 / (2 * R_LOAD) / 1e-3)
    assert mixer_of(compression=-0.2, transimpedance=image_free).oip3_dbm(-30) == pytest.approx(oip3, abs=0.1)


def test_oip3_of_a_compressing_combiner():
    # g(i) = 1 - c i^2 on the quad's input current: its input intercept is i = sqrt(1 / c), so twice c
    # lowers OIP3 by 3 dB, whatever gain the run itself had (230 ohm here, the chain's 232 ohm)
    image_free = np.where(np.linspace(4e9, 6.5e9, 51) > 5e9, 400.0, 0.0)
    c = -2e4
    oip3 = 10 * math.log10((math.sqrt(1 / -c) * 0.58 * 400 * 0.6) ** 2 / (2 * R_LOAD) / 1e-3)
    assert mixer_of(combiner=c, transimpedance=image_free).oip3_dbm(-30) == pytest.approx(oip3, abs=0.1)
    assert mixer_of(combiner=2 * c, transimpedance=image_free).oip3_dbm(-30) == pytest.approx(oip3 - 3.01, abs=0.1)


def test_the_combiner_curve_is_held_above_its_run():
    mixer = mixer_of(combiner=-2e4)
    top = mixer._combiner(np.array([CURRENTS[-1]]))
    assert mixer._combiner(np.array([2 * CURRENTS[-1]])) == pytest.approx(top)


def test_op1db_of_a_compressing_follower():
    # 1 - 0.2 A^2 is 1 dB down (0.891) at A = 0.738 V on CN
    image_free = np.where(np.linspace(4e9, 6.5e9, 51) > 5e9, 400.0, 0.0)
    expected = 10 * math.log10((0.891 * 0.738 * 0.6) ** 2 / (2 * R_LOAD) / 1e-3)
    assert mixer_of(compression=-0.2, transimpedance=image_free).op1db_dbm() == pytest.approx(expected, abs=0.15)


def test_chain_gain_is_the_mixers_small_signal_gain():
    mixer = mixer_of()
    chain = Chain((mixer.gm_v, mixer.gm_i), mixer.divider, mixer.s1, mixer.frequency, mixer.z_nodes, mixer.follower_gain)
    assert chain.gain_db() == pytest.approx(mixer.gain_db(), abs=1e-12)


def test_chain_gain_follows_the_switching():
    mixer = mixer_of()
    weaker = Chain((mixer.gm_v, mixer.gm_i), mixer.divider, 0.55, mixer.frequency, mixer.z_nodes, mixer.follower_gain)
    assert weaker.gain_db() - mixer.gain_db() == pytest.approx(20 * math.log10(0.55 / 0.58), abs=1e-9)


def test_swing_beyond_the_follower_run_fails():
    with pytest.raises(ModelError):
        mixer_of().output_dbm(10)


# NOISE

def test_noise_figure_of_a_noiseless_circuit_is_zero_db():
    path = 3.0
    source = 4 * BOLTZMANN * 300 * R_SOURCE * path ** 2
    with pytest.raises(ModelError):
        noise_figure_dsb_db(source, path, 8.0, 300)


def test_noise_figure_known_answer():
    gain_db, path, temperature = 8.0, 3.0, 300.15
    added = 2 * BOLTZMANN * T0 * 10 ** (gain_db / 10) * 9  # nine times the source's two sidebands
    total = 4 * BOLTZMANN * temperature * R_SOURCE * path ** 2 + added * R_LOAD
    assert noise_figure_dsb_db(total, path, gain_db, temperature) == pytest.approx(10.0, abs=1e-9)


# READING

def test_read_table_refuses_garbled_rows(tmp_path):
    bad = tmp_path / "bad.dat"
    bad.write_text(" v-sweep i(vcp)\n 0.1 0.2\n 0.2 zz\n")
    with pytest.raises(ModelError):
        blocks.read_table(bad)
    with pytest.raises(ModelError):
        blocks.read_table(tmp_path / "missing.dat")


def test_read_complex_pairs_columns(tmp_path):
    table = tmp_path / "ac.dat"
    table.write_text(" frequency v(a) v(a) v(b) v(b)\n 1e9 1 2 3 4\n 2e9 5 6 7 8\n")
    frequency, (a, b) = blocks.read_complex(table, ["v(a)", "v(b)"])
    assert frequency.tolist() == [1e9, 2e9] and a.tolist() == [1 + 2j, 5 + 6j] and b.tolist() == [3 + 4j, 7 + 8j]
    with pytest.raises(ModelError):
        blocks.read_complex(table, ["v(c)"])


def test_quad_devices_refuses_a_collector_off_the_combiner(tmp_path):
    devices = {f"q{k}": ["xdut.xcore.cp" if k < 4 else "xdut.cn", "e"] for k in range(8)}
    probes = tmp_path / "probes.json"
    probes.write_text(json.dumps({"devices": devices, "quad": sorted(devices)}))
    assert len(blocks.quad_devices(probes)["cn"]) == 4
    devices["q0"][0] = "xdut.xcore.xgmc.ep"
    probes.write_text(json.dumps({"devices": devices, "quad": sorted(devices)}))
    with pytest.raises(ModelError):
        blocks.quad_devices(probes)


# THE BENCHES

QUAD = {"cp": ["q1", "q2", "q3", "q4"], "cn": ["q5", "q6", "q7", "q8"]}


def write_switching_run(path, sign, feedthrough):
    """A switching run whose quad steers sign x 10 uA by a square LO, over the LO's own feedthrough."""
    time = np.linspace(0, model_bench.SETTLE + model_bench.PERIODS / F_LO, 8001)
    steered = sign * 10e-6 * np.sign(np.cos(2 * math.pi * F_LO * time))
    cp = 1e-3 + feedthrough * np.cos(2 * math.pi * F_LO * time) + steered / 2
    cn = 1e-3 - steered / 2
    names = [blocks.current_vector(d) for d in QUAD["cp"] + QUAD["cn"]]
    rows = np.column_stack([time] + [cp / 4] * 4 + [cn / 4] * 4)
    lines = [" time " + " ".join(names)] + [" ".join(f"{v:.12e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_switching_known_answer_and_missing_run(tmp_path):
    write_switching_run(tmp_path / "switch_plus.dat", 1, 2e-4)
    vid = np.linspace(-0.5, 0.5, 1001)
    with pytest.raises(ModelError):
        model_bench.switching(tmp_path, QUAD, (vid, 1e-3 * vid))
    write_switching_run(tmp_path / "switch_minus.dat", -1, 2e-4)
    s1, mean_square_s = model_bench.switching(tmp_path, QUAD, (vid, 1e-3 * vid))
    # 20 uA of difference per 20 uA of if_gm current: a hard switch, the feedthrough gone
    assert abs(s1) == pytest.approx(2 / math.pi, rel=2e-3)
    assert mean_square_s == pytest.approx(1, rel=5e-3)


def test_drive_levels_follow_the_largest_if_gm_current():
    vid = np.linspace(-0.5, 0.5, 501)
    levels = model_bench.drive_levels((vid, 1e-4 + 3.1e-3 * np.tanh(vid / 0.1)))
    assert levels[-1] == pytest.approx(0.9 * 3.1e-3, rel=1e-3)
    assert levels[0] == pytest.approx(0.1 * 3.1e-3, rel=1e-3)


def test_combiner_rf_known_answer_and_short_run(tmp_path):
    # each level's window carries its own gain, beside the LO's feedthrough and the image
    levels = tuple(f * 3.1e-3 for f in model_bench.DRIVE_FRACTIONS)
    gains = [230 * np.exp(-0.33j) * (1 - 4e3 * i ** 2) for i in levels]
    stop = len(gains) * model_bench.LEVEL_TIME
    time = np.linspace(0, stop, 30001)
    level = np.clip(np.ceil(time / model_bench.LEVEL_TIME).astype(int) - 1, 0, len(gains) - 1)
    wanted = np.array([gains[k] * levels[k] for k in level])
    cn = (2.5 + (wanted * np.exp(2j * math.pi * (F_LO + F_IF) * time)).real + 0.002 * np.cos(2 * math.pi * F_LO * time)
          + 0.3 * np.abs(wanted) * np.cos(2 * math.pi * (F_LO - F_IF) * time + 0.4))
    (tmp_path / "combiner_rf.dat").write_text("time v(xdut.cn)\n" + "\n".join(f"{t:.15e} {v:.15e}" for t, v in zip(time, cn)) + "\n")
    currents, found = model_bench.combiner_rf(tmp_path, levels)
    assert currents.tolist() == list(levels)
    assert found == pytest.approx(np.array(gains), rel=1e-5)
    keep = time < stop - model_bench.DRIVE_PERIOD / 2
    (tmp_path / "combiner_rf.dat").write_text("time v(xdut.cn)\n" + "\n".join(f"{t:.15e} {v:.15e}" for t, v in zip(time[keep], cn[keep])) + "\n")
    with pytest.raises(ModelError):
        model_bench.combiner_rf(tmp_path, levels)


def test_drive_steps_at_zeros_of_the_current(tmp_path):
    model_bench.write_drive(tmp_path, (1e-3, 2e-3, 3e-3))
    text = (tmp_path / "combiner_drive.spice").read_text()
    assert "I = (0.0005 + 0.0005*rise(" in text
    steps = [float(t) for t in re.findall(r"rise\(time, ([\d.e+-]+)\)", text)]
    assert len(steps) == 2
    for t0 in steps:
        assert (t0 * 2 * F_IF) == pytest.approx(round(t0 * 2 * F_IF), abs=1e-6)


def test_bench_deck_reaches_the_single_ended_rig():
    lines = model_bench.bench_deck("se_conversion").splitlines()
    assert lines[0].startswith("* se_conversion")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".include $ROOT/benches/rig_se.spice" in lines
    assert ".include $ROOT/benches/rig.spice" in model_bench.bench_deck("conversion").splitlines()


def test_bench_deck_refuses_a_deck_without_its_rig(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bare.sp").write_text("* bare\n.include board.spice\n.end\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    with pytest.raises(ModelError):
        model_bench.bench_deck("bare")


def test_main_refuses_an_unknown_mode(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model_bench.main(["model", "both"]) == 2
    assert model_bench.main(["model", "single_ended", "differential"]) == 2


def test_a_failed_single_ended_run_fails_the_bench(tmp_path, monkeypatch):
    def failed(name, folder, quad, text=None):
        raise ModelError(f"{name}: ngspice exit 1")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(blocks, "quad_devices", lambda: QUAD)
    monkeypatch.setattr(blocks, "run", failed)
    assert model_bench.main(["model", "single_ended"]) == 1
