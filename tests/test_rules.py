import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    rule_cases.write_all(folder)
    return folder


def run(script, path, *options):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "rules" / script), str(path), *options],
                            capture_output=True, text=True, check=False)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (-?[\d.]+)$", result.stdout, re.MULTILINE)}
    return result, figures


# LU.B
def test_lu_b_passes_at_its_limit(cases):
    result, figures = run("lu_b.py", cases / "lu_b_pass.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_n_plus_areas"] == 2    # the N+ in the well and under the nSD block don't count
    assert figures["lu_b_worst_um"] == pytest.approx(19.94, abs=0.002)


@pytest.mark.parametrize("name, distance", [("lu_b_far", 20.1), ("lu_b_diagonal", 20.081),
                                            ("lu_b_false_ties", 40.0)])
def test_lu_b_catches_a_far_n_plus(cases, name, distance):
    result, figures = run("lu_b.py", cases / f"{name}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(distance, abs=0.002)


def test_lu_b_counts_the_collector_of_an_untied_npn(cases):
    result, figures = run("lu_b.py", cases / "npn_untied.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures == {"lu_b_n_plus_areas": 1, "lu_b_substrate_ties": 0, "lu_b_violations": 1}


def test_lu_b_passes_a_tied_npn(cases):
    result, figures = run("lu_b.py", cases / "npn_tied.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lu_b_n_plus_areas"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(2.1, abs=0.002)


# WIDE METAL
def test_wide_metal_passes_every_rule_at_its_limit(cases):
    result, figures = run("wide_metal.py", cases / "wide_pass.gds", "--require", "Metal1,Metal2,TopMetal2")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["wide_metal_violations"] == 0
    assert figures["wide_metal_worst_margin_um"] == pytest.approx(0.0, abs=1e-6)
    for rule, nearest in [("M1.e", 0.22), ("M2.e", 0.24), ("M3.f", 0.6), ("TM2.bR", 5.0)]:
        assert re.search(rf"^{re.escape(rule)} \w+: 0 violations, nearest {nearest:.3f} um", result.stdout, re.MULTILINE)


@pytest.mark.parametrize("name, rule, space", [("wide_m1e", "M1.e", 0.21), ("wide_m2e", "M2.e", 0.23),
                                               ("wide_m4e_pair", "M4.e", 0.23),
                                               ("wide_m3f", "M3.f", 0.5), ("wide_m5_notch", "M5.e", 0.22),
                                               ("wide_tm2", "TM2.bR", 4.9)])
def test_wide_metal_catches_a_close_neighbour(cases, name, rule, space):
    result, figures = run("wide_metal.py", cases / f"{name}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures["wide_metal_violations"] == 1
    assert figures["wide_metal_worst_space_um"] == pytest.approx(space, abs=1e-6)
    assert re.search(rf"^{re.escape(rule)} \w+: 1 violations", result.stdout, re.MULTILINE)


# READ FAULTS
@pytest.mark.parametrize("script", ["lu_b.py", "wide_metal.py"])
def test_a_missing_or_garbled_file_fails(cases, tmp_path, script):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 20)
    for path in [tmp_path / "absent.gds", garbled, cases / "two_tops.gds"]:
        result, figures = run(script, path)
        assert result.returncode == 2, (path, result.stdout)
        assert not any(name.endswith("_violations") for name in figures)


def test_lu_b_with_no_n_plus_is_no_pass(cases):
    result, _ = run("lu_b.py", cases / "no_n_plus.gds")
    assert result.returncode == 2
    assert "nothing to check" in result.stderr


def test_wide_metal_fails_on_a_required_layer_missing(cases):
    result, _ = run("wide_metal.py", cases / "wide_m1e.gds", "--require", "Metal1,Metal3")
    assert result.returncode == 2
    assert "Metal3" in result.stderr


def test_wide_metal_with_no_metal_is_no_pass(cases):
    result, _ = run("wide_metal.py", cases / "no_metal.gds")
    assert result.returncode == 2
    assert "holds none of" in result.stderr
