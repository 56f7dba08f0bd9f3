"""Tests of the power-up bench's figures: the peak Vce, its device and its time."""

import json

import numpy as np
import pytest

from measure import MeasureError
from measure import figures


def write_run(folder, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = "\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows])
    (folder / "powerup.dat").write_text(text + "\n")


def write_probes(folder, devices):
    path = folder / "hbt_probes.json"
    path.write_text(json.dumps({"generated_by": "test", "devices": devices}))
    return path


def ramp_run(t):
    # The quad's collector follows a 10 ns ramp while its emitter lags 20 ns behind: Vce peaks at
    # 2.65 - 0.5 = 2.15 V at 10 ns. The if_gm device stays at 1.0 V.
    vcc = np.minimum(t / 10e-9, 1.0) * 2.65
    lagging = np.minimum(t / 30e-9, 1.0) * 1.5
    return {"time": t, "v(xdut.cp)": vcc, "v(xdut.ep)": lagging, "xdut.e1": 0 * t, "v(xdut.c1)": 1.0 + 0 * t}


@pytest.mark.parametrize("order", [("xq_quad", "xq_gm"), ("xq_gm", "xq_quad")])
def test_powerup_known_peak_in_both_orders(tmp_path, order):
    t = np.linspace(0, 60e-9, 601)
    write_run(tmp_path, ramp_run(t))
    pairs = {"xq_quad": ["xdut.cp", "xdut.ep"], "xq_gm": ["xdut.c1", "xdut.e1"]}
    probes = write_probes(tmp_path, {name: pairs[name] for name in order})
    result = figures.powerup(tmp_path, probes)
    assert result["vce_peak_v"] == pytest.approx(2.65 - 0.5, abs=1e-3)
    assert result["peak_time_ns"] == pytest.approx(10.0, abs=0.15)
    assert result["worst_device"] == "xq_quad" and result["devices"] == 2


def test_powerup_missing_node_fails(tmp_path):
    t = np.linspace(0, 60e-9, 601)
    write_run(tmp_path, ramp_run(t))
    probes = write_probes(tmp_path, {"xq_quad": ["xdut.cp", "xdut.en"]})
    with pytest.raises(MeasureError, match="no vector"):
        figures.powerup(tmp_path, probes)


@pytest.mark.parametrize("text", ["", "{", '{"devices": []}', '{"devices": {"xq1": ["xdut.cp"]}}', '{"other": {}}'])
def test_powerup_garbled_probes_fail(tmp_path, text):
    t = np.linspace(0, 60e-9, 601)
    write_run(tmp_path, ramp_run(t))
    (tmp_path / "hbt_probes.json").write_text(text)
    with pytest.raises(MeasureError):
        figures.powerup(tmp_path, tmp_path / "hbt_probes.json")


def test_powerup_garbled_run_fails(tmp_path):
    (tmp_path / "powerup.dat").write_text("time v(xdut.cp)\n0 0\n1e-9 nan\n2e-9 1\n")
    probes = write_probes(tmp_path, {"xq_quad": ["xdut.cp", "xdut.ep"]})
    with pytest.raises(MeasureError):
        figures.powerup(tmp_path, probes)
