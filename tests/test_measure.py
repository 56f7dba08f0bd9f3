"""Tests of measure/: signals with known answers, worst picks in both orders, and bad input."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure import figures, run, waves


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_time(stop=15e-9, step=2e-12):
    return np.arange(0, stop + step / 2, step)


def sine(t, amplitude, frequency, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * t + phase)


def test_dbm_known_answer():
    # 1 V peak across 50 ohm is 10 mW: +10 dBm; 0.316 V peak is 0 dBm.
    assert waves.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert waves.dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert waves.dbm(0) == -math.inf


def test_tone_amplitude_separates_tones_and_catches_factor_two():
    t = np.arange(2000) * 5e-12
    samples = sine(t, 0.02, 5.2e9) + sine(t, 0.005, 4.9e9) + 0.7
    assert waves.tone_amplitude(samples, 10e-9, 5.2e9) == pytest.approx(0.02, rel=1e-6)
    assert waves.tone_amplitude(samples, 10e-9, 4.9e9) == pytest.approx(0.005, rel=1e-6)
    assert waves.tone_amplitude(samples, 10e-9, 5.0e9) < 1e-9


def test_incoherent_tone_fails():
    with pytest.raises(MeasureError, match="coherent"):
        waves.tone_amplitude(np.zeros(2000), 10e-9, 5.25e9 + 7e6)


def test_conversion_gain_known_answer(tmp_path):
    # -21 dBm into 50 ohm at 5.2 GHz over -30 dBm available IF is +9 dB, not -9 dB.
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-21 / 10))
    t = run_time()
    write_wrdata(tmp_path / "conversion.dat", {"time": t, "v(rfload)": sine(t, amplitude, 5.2e9) + sine(t, 0.001, 4.9e9)})
    result = figures.conversion(tmp_path)
    assert result["gain_db"] == pytest.approx(9.0, abs=0.02)
    assert result["lo_leak_dbm"] == pytest.approx(waves.dbm(0.001), abs=0.02)


def test_conversion_harmonics_in_dbc(tmp_path):
    # 2xLO 6 dB under the wanted tone and the image 20 dB under: -6 and -20 dBc, not +6 or -12.
    t = run_time()
    v = sine(t, 0.02, 5.2e9) + sine(t, 0.01, 9.8e9) + sine(t, 0.002, 4.6e9) + sine(t, 0.0002, 19.6e9)
    write_wrdata(tmp_path / "conversion.dat", {"time": t, "v(rfload)": v})
    result = figures.conversion(tmp_path)
    assert result["lo2_dbc"] == pytest.approx(-6.02, abs=0.02)
    assert result["image_dbc"] == pytest.approx(-20.0, abs=0.02)
    assert result["lo4_dbc"] == pytest.approx(-40.0, abs=0.05)  # interpolation onto the 5 ps grid


def test_core_conversion_known_answer(tmp_path):
    # CN at 50 mV pk is -16.0 dBm in 50 ohm: +14.0 dB over -30 dBm; RFOUT at 40 mV pk is +12.0 dB.
    t = run_time()
    write_wrdata(tmp_path / "core_conversion.dat", {"time": t, "v(rfload)": sine(t, 0.04, 5.2e9), "v(cn)": 2.5 + sine(t, 0.05, 5.2e9)})
    result = figures.core_conversion(tmp_path)
    assert result["cn_gain_db"] == pytest.approx(30 + waves.dbm(0.05), abs=0.02)
    assert result["cn_gain_db"] == pytest.approx(14.0, abs=0.05)
    assert result["gain_db"] == pytest.approx(30 + waves.dbm(0.04), abs=0.02)


def test_core_conversion_without_cn_fails(tmp_path):
    t = run_time()
    write_wrdata(tmp_path / "core_conversion.dat", {"time": t, "v(rfload)": sine(t, 0.04, 5.2e9)})
    with pytest.raises(MeasureError, match="v\\(cn\\)"):
        figures.core_conversion(tmp_path)


def test_conversion_uses_last_window_only(tmp_path):
    # A tone present only in the first 5 ns (settling) must not count.
    t = run_time()
    v = np.where(t < 5e-9, sine(t, 0.1, 5.2e9), sine(t, 0.01, 5.2e9))
    write_wrdata(tmp_path / "conversion.dat", {"time": t, "v(rfload)": v})
    assert figures.conversion(tmp_path)["rf_dbm"] == pytest.approx(waves.dbm(0.01), abs=0.02)


def test_isolation_known_answer(tmp_path):
    # -35 dBm of LO at RFOUT from 0 dBm available is 35 dB of isolation, not 32 or 38.
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-35 / 10))
    t = run_time(stop=6.94e-9, step=1e-12)
    write_wrdata(tmp_path / "isolation.dat", {"time": t, "v(rfload)": sine(t, amplitude, 4.9e9) + sine(t, 0.003, 9.8e9)})
    result = figures.isolation(tmp_path)
    assert result["lo_rf_isolation_db"] == pytest.approx(35.0, abs=0.02)
    assert result["lo2_dbm"] == pytest.approx(waves.dbm(0.003), abs=0.02)


def test_isolation_ignores_the_settling(tmp_path):
    # A large LO tone in the first 4.8 ns only must not count.
    t = run_time(stop=6.94e-9, step=1e-12)
    v = np.where(t < 4.8e-9, sine(t, 0.1, 4.9e9), sine(t, 0.001, 4.9e9))
    write_wrdata(tmp_path / "isolation.dat", {"time": t, "v(rfload)": v})
    assert figures.isolation(tmp_path)["lo_rf_isolation_db"] == pytest.approx(-waves.dbm(0.001), abs=0.02)


@pytest.mark.parametrize("order", [(5.0e9, 5.3e9), (5.3e9, 5.0e9)])
def test_worst_spur_either_order(order):
    high, low = order
    dbc, frequency = figures.worst_spur(-20.0, {low: -75.0, high: -62.0, 4.8e9: -90.0})
    assert dbc == pytest.approx(-42.0) and frequency == high


def test_supply_spur_known_answer(tmp_path):
    t = run_time()
    wanted, spur = 0.02, 0.02 * 10 ** (-50 / 20)
    write_wrdata(tmp_path / "supply_spur.dat", {"time": t, "v(rfload)": sine(t, wanted, 5.2e9) + sine(t, spur, 5.1e9)})
    result = figures.supply_spur(tmp_path)
    assert result["spur_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert result["spur_ghz"] == pytest.approx(5.1)


def test_supply_spur_refuses_a_dead_mixer(tmp_path):
    t = run_time()
    write_wrdata(tmp_path / "supply_spur.dat", {"time": t, "v(rfload)": sine(t, 1e-6, 5.1e9)})
    with pytest.raises(MeasureError, match="not converting"):
        figures.supply_spur(tmp_path)


def test_envelope_ratio_known_decay():
    # A ring decaying with tau = 1 ns: after 3 ns the envelope is exp(-3) = 0.0498 of its start.
    t = np.arange(0, 8e-9, 1e-12)
    kick = 1e-9
    v = 2.4 + np.where(t >= kick, 0.05 * np.exp(-(t - kick) / 1e-9) * np.sin(2 * np.pi * 5.2e9 * (t - kick) + 1.2), 0)
    assert figures.envelope_ratio(t, v, kick) == pytest.approx(math.exp(-3), rel=0.05)


def test_stability_reads_its_file(tmp_path):
    t = np.arange(0, 6e-9, 2e-12)
    kick = 1e-9
    v = np.where(t >= kick, 0.05 * np.exp(-(t - kick) / 0.5e-9) * np.sin(2 * np.pi * 5.2e9 * (t - kick) + 1.2), 0)
    i = np.where(np.abs(t - kick) < 1e-12, 1e-3, 0.0)
    write_wrdata(tmp_path / "stability.dat", {"time": t, "v_cn": v, "i(vkick)": i})
    assert figures.stability(tmp_path)["decay_ratio"] == pytest.approx(math.exp(-6), rel=0.1)


@pytest.mark.parametrize("first", ["xq1", "xq2"])
def test_peak_vce_either_order(first):
    t = np.linspace(0, 1e-9, 11)
    data = {"time": t, "v(c1)": 2.4 + 0 * t, "v(e1)": 1.0 + 0 * t, "v(c2)": 2.0 + 0 * t, "v(e2)": 0.2 + 0.1 * np.sin(1e10 * t)}
    pairs = {"xq1": ("v(c1)", "v(e1)"), "xq2": ("v(c2)", "v(e2)")}
    ordered = {first: pairs[first], **{k: v for k, v in pairs.items() if k != first}}
    volts, device = figures.peak_vce(data, ordered)
    assert device == "xq2" and volts == pytest.approx(2.0 - 0.2 + 0.1 * np.sin(1e10 * t).min() * -1, abs=1e-3)


def test_average_power_known_answer():
    t = np.linspace(0, 1e-9, 101)
    assert figures.average_power(t, 2.5 + 0 * t, -0.012 + 0 * t) == pytest.approx(-0.03)


def test_power_sign_and_sum(tmp_path):
    t = np.linspace(0, 20e-9, 401)
    write_wrdata(tmp_path / "power.dat", {"time": t, "v(vcc_ext)": 2.5 + 0 * t, "i(vvcc)": -0.012 + 0 * t,
                                          "v(dvdd_ext)": 1.2 + 0 * t, "i(vdvdd)": -1e-6 + 0 * t})
    result = figures.power(tmp_path)
    assert result["power_mw"] == pytest.approx(30.0012, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        figures.conversion(tmp_path)


@pytest.mark.parametrize("text", ["", "time v(rfload)\n0 1\n", "time v(rfload)\n0 1\n1e-12 nonsense\n2e-12 3\n",
                                  "time v(rfload)\n0 1\n1e-12 2 3\n2e-12 3\n", "v(rfload) time\n0 1\n1 2\n2 3\n",
                                  "time v(rfload)\n0 1\n0 2\n1e-12 3\n"])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "conversion.dat").write_text(text)
    with pytest.raises(MeasureError):
        figures.conversion(tmp_path)


def test_repeated_time_column(tmp_path):
    t = run_time()
    v = sine(t, 0.01, 5.2e9)
    lines = ["time v(a) time v(rfload)"] + [f"{a:.12e} 0 {a:.12e} {b:.12e}" for a, b in zip(t, v)]
    (tmp_path / "conversion.dat").write_text("\n".join(lines) + "\n")
    assert figures.conversion(tmp_path)["rf_dbm"] == pytest.approx(waves.dbm(0.01), abs=0.02)
    lines[5] = lines[5].split()[0] + " 0 1.0 0"
    (tmp_path / "conversion.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="repeated time"):
        figures.conversion(tmp_path)


def test_short_run_fails(tmp_path):
    t = np.arange(0, 8e-9, 2e-12)
    write_wrdata(tmp_path / "conversion.dat", {"time": t, "v(rfload)": sine(t, 0.01, 5.2e9)})
    with pytest.raises(MeasureError, match="window"):
        figures.conversion(tmp_path)


def test_missing_vector_fails(tmp_path):
    t = run_time()
    write_wrdata(tmp_path / "conversion.dat", {"time": t, "v(other)": sine(t, 0.01, 5.2e9)})
    with pytest.raises(MeasureError, match="no vector"):
        figures.conversion(tmp_path)


def test_cli_fails_on_missing_input(tmp_path, capsys):
    assert run.main(["measure", "conversion", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def dbm_amplitude(power_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def two_tone_run(im3_low_dbm, im3_high_dbm, floor_dbm):
    """A two-tone run on the bench's grid: 5 ps samples from 10 ns to 50 ns, with the solver's own
    points between them; tones at -10 dBm, the IM3 products and a line in a floor bin as given."""
    grid = np.arange(10e-9, 50e-9 + 1e-15, 5e-12)
    between = grid[:-1] + np.random.default_rng(3).uniform(0.1, 0.9, len(grid) - 1) * 5e-12
    t = np.sort(np.concatenate([grid, between]))
    v = (sine(t, dbm_amplitude(-10), 5.175e9) + sine(t, dbm_amplitude(-10), 5.225e9)
         + sine(t, dbm_amplitude(im3_low_dbm), 5.125e9) + sine(t, dbm_amplitude(im3_high_dbm), 5.275e9)
         + sine(t, dbm_amplitude(floor_dbm), 5.2e9) + sine(t, 0.01, 4.9e9))
    return t, v


def test_two_tone_intercept_known_answer(tmp_path):
    # Tones at -10 dBm, IM3 at -50 and -46 dBm: intercepts +10 and +8 dBm, the lower one counts.
    t, v = two_tone_run(-50, -46, -100)
    write_wrdata(tmp_path / "two_tone.dat", {"time": t, "v(rfload)": v})
    result = figures.two_tone(tmp_path)
    assert result["tone_low_dbm"] == pytest.approx(-10, abs=1e-6)
    assert result["im3_high_dbm"] == pytest.approx(-46, abs=1e-6)
    assert result["floor_dbm"] == pytest.approx(-100, abs=1e-4)
    assert result["im3_over_floor_db"] == pytest.approx(50, abs=1e-4)
    assert result["oip3_dbm"] == pytest.approx(8, abs=1e-6)


def test_two_tone_refuses_products_near_the_floor(tmp_path, capsys):
    t, v = two_tone_run(-80, -88, -97)
    write_wrdata(tmp_path / "two_tone.dat", {"time": t, "v(rfload)": v})
    with pytest.raises(figures.ReadingRefused) as refused:
        figures.two_tone(tmp_path)
    assert refused.value.figures["im3_over_floor_db"] == pytest.approx(9, abs=1e-3)
    assert "oip3_dbm" not in refused.value.figures
    assert run.main(["measure", "two_tone", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "floor_dbm = -97" in out and "im3_low_dbm = -80" in out and "oip3" not in out
    assert "no OIP3" in err


def test_two_tone_needs_every_sample_time(tmp_path):
    t, v = two_tone_run(-50, -46, -100)
    keep = np.abs(t - 30e-9) > 1e-15
    write_wrdata(tmp_path / "two_tone.dat", {"time": t[keep], "v(rfload)": v[keep]})
    with pytest.raises(MeasureError, match="sample times"):
        figures.two_tone(tmp_path)


def test_grid_samples_take_the_point_on_the_sample_time():
    t = np.array([0.0, 1e-12, 5e-12 - 2e-16, 5e-12, 7e-12, 10e-12, 15e-12])
    v = np.arange(len(t), dtype=float)
    assert waves.grid_samples(t, v, 0.0, 15e-12, 5e-12).tolist() == [0.0, 3.0, 5.0]


def test_intercept_refuses_an_im3_above_its_tone():
    assert figures.intercept(-10, -40) == pytest.approx(5)
    with pytest.raises(MeasureError):
        figures.intercept(-40, -10)


def test_two_tone_needs_its_window(tmp_path):
    t = run_time(15e-9, 2e-12)
    write_wrdata(tmp_path / "two_tone.dat", {"time": t, "v(rfload)": sine(t, 0.1, 5.175e9)})
    with pytest.raises(MeasureError):
        figures.two_tone(tmp_path)

def test_conversion_swept_follows_the_lo(tmp_path):
    # LO at 5.3 GHz: the wanted tone is 5.6 GHz and the image 5.0 GHz; a 5.2 GHz tone is no part of it.
    wanted = math.sqrt(2 * 50 * 1e-3 * 10 ** (-24 / 10))
    t = run_time()
    v = sine(t, wanted, 5.6e9) + sine(t, wanted / 10, 5.0e9) + sine(t, 0.003, 5.3e9) + sine(t, 0.05, 5.2e9)
    write_wrdata(tmp_path / "conversion.dat", {"time": t, "v(rfload)": v})
    result = figures.conversion_swept(tmp_path, 5.3e9)
    assert result["gain_db"] == pytest.approx(6.0, abs=0.02)
    assert result["rf_ghz"] == pytest.approx(5.6)
    assert result["image_dbc"] == pytest.approx(-20.0, abs=0.02)
    assert result["lo_leak_dbm"] == pytest.approx(waves.dbm(0.003), abs=0.02)


def test_conversion_swept_off_the_grid_fails(tmp_path):
    t = run_time()
    write_wrdata(tmp_path / "conversion.dat", {"time": t, "v(rfload)": sine(t, 0.01, 5.2e9)})
    with pytest.raises(MeasureError, match="coherent"):
        figures.conversion_swept(tmp_path, 4.95e9)


def test_conversion_swept_cli_needs_the_lo(tmp_path, monkeypatch, capsys):
    t = run_time()
    write_wrdata(tmp_path / "conversion.dat", {"time": t, "v(rfload)": sine(t, 0.01, 5.2e9)})
    monkeypatch.delenv("SIGNOFF_LO_FREQ", raising=False)
    assert run.main(["measure", "conversion_swept", str(tmp_path)]) == 1
    assert "no LO frequency" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_LO_FREQ", "4.9 GHz")
    assert run.main(["measure", "conversion_swept", str(tmp_path)]) == 1
    monkeypatch.setenv("SIGNOFF_LO_FREQ", "4.9e9")
    assert run.main(["measure", "conversion_swept", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rf_dbm"]) == pytest.approx(waves.dbm(0.01), abs=0.02)


def test_line_spectrum_known_answer():
    # 0.1 V peak at 5.2 GHz is -10 dBm in 50 ohm, 0.5 V DC is +6.99 dBm; bins lie 100 MHz apart.
    t = np.arange(2000) * 5e-12
    frequencies, levels = waves.line_spectrum(0.1 * np.sin(2 * np.pi * 5.2e9 * t) + 0.5, 10e-9, 20e9)
    assert len(frequencies) == 201
    assert frequencies[52] == pytest.approx(5.2e9)
    assert levels[52] == pytest.approx(-10.0, abs=1e-6)
    assert levels[0] == pytest.approx(10 * math.log10(0.25 / 50 / 1e-3), abs=1e-6)
    assert np.max(np.delete(levels, [0, 52])) < -150


@pytest.mark.parametrize("top, length, points", [(20.05e9, 10e-9, 2000), (120e9, 10e-9, 2000), (0.0, 10e-9, 2000)])
def test_line_spectrum_bad_top_fails(top, length, points):
    with pytest.raises(MeasureError):
        waves.line_spectrum(np.zeros(points), length, top)


# SINGLE-ENDED LO MACRO
def cosine(t, amplitude, frequency, phase):
    return amplitude * np.cos(2 * np.pi * frequency * t + phase)


def test_tone_phasor_known_phase():
    # A cosine of 0.1 V at +30 degrees reads 0.1 V at 30 degrees; a sine reads -90 degrees.
    t = np.arange(2000) * 5e-12
    phasor = waves.tone_phasor(cosine(t, 0.1, 4.9e9, math.radians(30)), 10e-9, 4.9e9)
    assert abs(phasor) == pytest.approx(0.1, rel=1e-6)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30.0, abs=1e-6)
    assert math.degrees(np.angle(waves.tone_phasor(sine(t, 0.1, 4.9e9, 0), 10e-9, 4.9e9))) == pytest.approx(-90.0, abs=1e-6)


def test_balance_known_answer_both_orders():
    # 0.1 V against 0.09 V, 177 degrees apart: 0.915 dB and 3 degrees, whichever side is larger.
    plus, minus = 0.1, -0.09 * np.exp(1j * math.radians(3))
    for a, b in ((plus, minus), (minus, plus)):
        imbalance, phase_error = figures.balance(a, b)
        assert imbalance == pytest.approx(20 * math.log10(0.1 / 0.09), abs=1e-9)
        assert phase_error == pytest.approx(3.0, abs=1e-9)
    assert figures.balance(0.1, -0.1) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_balance_of_a_dead_side_fails():
    with pytest.raises(MeasureError, match="no tone"):
        figures.balance(0.1, 0)


def test_return_loss_known_answer():
    # A matched port sits at half the open-circuit voltage; 75 ohm reflects 0.2 (14.0 dB), an open 1 (0 dB).
    source = 0.632 * np.exp(1j * 0.4)
    assert figures.return_loss_db(source / 2, source) == math.inf
    assert figures.return_loss_db(source * 75 / 125, source) == pytest.approx(-20 * math.log10(0.2), abs=1e-9)
    assert figures.return_loss_db(source, source) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError, match="no tone"):
        figures.return_loss_db(0.1, 0)


def se_run(t, bp=0.1, bn=-0.1, vss=0.001, pad_ratio=0.5):
    """The vectors of an se_conversion run: 5.2 GHz at -21 dBm, the LO leak, the bases, VSS, the LO port."""
    rf = math.sqrt(2 * 50 * 1e-3 * 10 ** (-21 / 10))
    source = cosine(t, 0.632, 4.9e9, 0.2)
    return {"time": t, "v(rfload)": sine(t, rf, 5.2e9) + sine(t, 0.001, 4.9e9) + sine(t, rf / 10, 9.8e9),
            "v_vss": cosine(t, vss, 4.9e9, 1.0), "v_bp": 0.8 + cosine(t, bp, 4.9e9, 0.5),
            "v_bn": 0.8 + cosine(t, abs(bn), 4.9e9, 0.5 + (math.pi if bn < 0 else 0)),
            "v_lo": pad_ratio * source, "v_source": source}


def test_se_conversion_known_answer(tmp_path):
    # Bases at 0.1 and 0.09 V in antiphase: 5 mV of common mode, 95 mV a side, 0.915 dB; VSS 1 mV;
    # the pad at 0.6 of the open-circuit voltage reflects 0.2 (14.0 dB); 2xLO 20 dB under the tone.
    t = run_time()
    write_wrdata(tmp_path / "se_conversion.dat", se_run(t, bn=-0.09, pad_ratio=0.6))
    result = figures.se_conversion(tmp_path)
    assert result["gain_db"] == pytest.approx(9.0, abs=0.02)
    assert result["isolation_db"] == pytest.approx(-waves.dbm(0.001), abs=0.02)
    assert result["lo2_dbc"] == pytest.approx(-20.0, abs=0.02)
    assert result["vss_lo_mv"] == pytest.approx(1.0, rel=1e-3)
    assert result["bases_cm_mv"] == pytest.approx(5.0, rel=1e-3)
    assert result["bases_lo_mv"] == pytest.approx(95.0, rel=1e-3)
    assert result["bases_imbalance_db"] == pytest.approx(20 * math.log10(0.1 / 0.09), abs=1e-2)
    assert result["bases_phase_error_deg"] == pytest.approx(0.0, abs=1e-2)
    assert result["lo_return_loss_db"] == pytest.approx(-20 * math.log10(0.2), abs=1e-2)


def test_se_conversion_without_the_bases_fails(tmp_path):
    t = run_time()
    run = se_run(t)
    del run["v_bn"]
    write_wrdata(tmp_path / "se_conversion.dat", run)
    with pytest.raises(MeasureError, match="v_bn"):
        figures.se_conversion(tmp_path)


def test_signed_balance_known_answer_both_orders():
    # BP at 0.1 V leading BN's inverse (0.09 V) by 3 degrees: +0.915 dB and +3 degrees; swapped, both negative.
    plus, minus = 0.1 * np.exp(1j * math.radians(3)), -0.09
    assert figures.signed_balance(plus, minus) == pytest.approx((20 * math.log10(0.1 / 0.09), 3.0), abs=1e-9)
    assert figures.signed_balance(minus, plus) == pytest.approx((-20 * math.log10(0.1 / 0.09), -3.0), abs=1e-9)


def balun_run(frequency, bp=0.1, bn=-0.1, pad_ratio=0.5, source_frequency=None, stop=6e-9):
    """The vectors of an se_lo_balun run at one LO frequency, with the source's own frequency if it differs."""
    t = np.arange(0, stop + 0.5e-12, 1e-12)
    source = cosine(t, figures.LO_SOURCE_VOLTS, source_frequency or frequency, 0.2)
    return {"time": t, "v_bp": 0.8 + cosine(t, abs(bp), frequency, 0.5 + (math.pi if bp < 0 else 0)),
            "v_bn": 0.8 + cosine(t, abs(bn), frequency, 0.5 + (math.pi if bn < 0 else 0)),
            "v_lo": pad_ratio * source, "v_source": source}


@pytest.mark.parametrize("frequency", [4.4e9, 5.55e9])
def test_se_lo_balun_known_answer(tmp_path, frequency):
    # BP at 0.1 V against BN at 0.08 V, 10 degrees short of antiphase; the pad at 0.6 of the source.
    run = balun_run(frequency, bn=-0.08, pad_ratio=0.6)
    run["v_bn"] = 0.8 + cosine(run["time"], 0.08, frequency, 0.5 + math.pi - math.radians(10))
    write_wrdata(tmp_path / "se_lo_balun.dat", run)
    result = figures.se_lo_balun(tmp_path, frequency)
    assert result["lo_ghz"] == pytest.approx(frequency / 1e9)
    assert result["bases_imbalance_db"] == pytest.approx(20 * math.log10(0.1 / 0.08), abs=1e-3)
    assert result["bases_phase_error_deg"] == pytest.approx(10.0, abs=0.01)
    assert result["lo_return_loss_db"] == pytest.approx(-20 * math.log10(0.2), abs=1e-2)
    assert result["bases_lo_mv"] == pytest.approx(1e3 * abs(0.1 + 0.08 * np.exp(-1j * math.radians(10))) / 2, rel=1e-3)


def test_se_lo_balun_signs_follow_the_larger_side(tmp_path):
    write_wrdata(tmp_path / "se_lo_balun.dat", balun_run(4.9e9, bp=-0.09, bn=0.1))
    result = figures.se_lo_balun(tmp_path, 4.9e9)
    assert result["bases_imbalance_db"] == pytest.approx(-20 * math.log10(0.1 / 0.09), abs=1e-3)
    assert result["bases_cm_mv"] == pytest.approx(5.0, rel=1e-3)


def test_se_lo_balun_reads_the_last_periods_only(tmp_path):
    # BN is twice as large for the first 3.5 ns: the window, the last 2.04 ns of 6 ns, must not see it.
    run = balun_run(4.9e9)
    run["v_bn"] = np.where(run["time"] < 3.5e-9, 2 * run["v_bn"] - 0.8, run["v_bn"])
    write_wrdata(tmp_path / "se_lo_balun.dat", run)
    assert figures.se_lo_balun(tmp_path, 4.9e9)["bases_imbalance_db"] == pytest.approx(0.0, abs=1e-3)


def test_se_lo_balun_at_another_frequency_fails(tmp_path):
    # A run left at the deck's 4.9 GHz, read as if it were at 5.0 GHz.
    write_wrdata(tmp_path / "se_lo_balun.dat", balun_run(5.0e9, source_frequency=4.9e9))
    with pytest.raises(MeasureError, match="not at that frequency"):
        figures.se_lo_balun(tmp_path, 5.0e9)


def test_se_lo_balun_bad_input_fails(tmp_path):
    run = balun_run(4.9e9)
    del run["v_source"]
    write_wrdata(tmp_path / "se_lo_balun.dat", run)
    with pytest.raises(MeasureError, match="v_source"):
        figures.se_lo_balun(tmp_path, 4.9e9)
    with pytest.raises(MeasureError, match="not a positive number"):
        figures.se_lo_balun(tmp_path, 0)
    with pytest.raises(MeasureError, match="no such file"):
        figures.se_lo_balun(tmp_path / "missing", 4.9e9)


def test_se_lo_balun_cli_needs_the_lo(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "se_lo_balun.dat", balun_run(4.9e9, pad_ratio=0.6))
    monkeypatch.delenv("SIGNOFF_LO_FREQ", raising=False)
    assert run.main(["measure", "se_lo_balun", str(tmp_path)]) == 1
    assert "--at lo_freq" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_LO_FREQ", "4.9e9")
    assert run.main(["measure", "se_lo_balun", str(tmp_path)]) == 0
    assert "lo_return_loss_db = 13.9" in capsys.readouterr().out
