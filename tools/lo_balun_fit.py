"""Fits lo_balun's six elements: a third-order LC lattice from the single-ended LO onto lo_in's 100 ohm.

Usage: python3 tools/lo_balun_fit.py [--check L1 C1 L3 C2 L2 C3]   (nH and pF)

A nodal model at 4.9 and 5.5 GHz of the LO path as the single-ended macro's board and die hold it:
the 50 ohm source, the LO pad (146 fF to LO_GND), LO_GND's two downbonds (0.2 nH, 0.075 ohm), LO_GND's
two pads against VSS, VSS's downbonds (0.1 nH), lo_in's two 50 ohm halves from LOP and LON to VSS,
the inductors as ind_q10 (R_S = w L / 10 at 5.2 GHz) and the capacitors at 0.9, 1 and 1.1 of their
value (the kit's capacitance corners). The fit minimises the worst common mode at the balun's outputs
over the three corners at 4.9 GHz, with return loss >= 20 dB, at least 195 mV pk a side, and the
5.5 GHz common mode under 8 mV; fixed starting points, so every run gives the same values. It prints
the values and each corner's figures. The macro's own runs (se_conversion) judge the result.
"""

import math
import sys

import numpy as np
from scipy.optimize import minimize

F_LO, F_TEST_LO = 4.9e9, 5.5e9
SOURCE_VOLTS = 0.632  # open circuit, 0 dBm available from 50 ohm
CORNERS = (0.9, 1.0, 1.1)
LOSS_FREQUENCY, Q = 5.2e9, 10
PAD, BOND_LO_GND, BOND_VSS = 146e-15, (0.2e-9, 0.075), (0.1e-9, 0.0375)
NODES = ("lo", "a1", "outp", "b1", "outn", "lo_gnd", "vss")


def inductor(w, henry):
    return 1 / (1j * w * henry + 2 * math.pi * LOSS_FREQUENCY * henry / Q)


def solve(values, frequency, scale):
    """Node voltages (complex peak) of the LO path; values = L1, C1, L3, C2, L2, C3 in nH and pF."""
    l1, c1, l3, c2, l2, c3 = values
    w = 2 * math.pi * frequency
    index = {name: i for i, name in enumerate(NODES)}
    admittance = np.zeros((len(NODES), len(NODES)), complex)

    def branch(a, b, y):
        for p, q in ((a, b), (b, a)):
            if p is None:
                continue
            admittance[index[p], index[p]] += y
            if q is not None:
                admittance[index[p], index[q]] -= y

    def capacitor(farad):
        return 1j * w * farad * scale

    branch("lo", None, 1 / 50)
    branch("lo", "lo_gnd", 1j * w * PAD)
    branch("lo_gnd", None, 1 / (BOND_LO_GND[1] + 1j * w * BOND_LO_GND[0]))
    branch("lo_gnd", "vss", 2j * w * PAD)
    branch("vss", None, 1 / (BOND_VSS[1] + 1j * w * BOND_VSS[0]))
    branch("outp", "vss", 1 / 50)
    branch("outn", "vss", 1 / 50)

    # low-pass tee to OUTP, high-pass tee to OUTN
    branch("lo", "a1", inductor(w, l1 * 1e-9))
    branch("a1", "lo_gnd", capacitor(c1 * 1e-12))
    branch("a1", "outp", inductor(w, l3 * 1e-9))
    branch("lo", "b1", capacitor(c2 * 1e-12))
    branch("b1", "lo_gnd", inductor(w, l2 * 1e-9))
    branch("b1", "outn", capacitor(c3 * 1e-12))

    current = np.zeros(len(NODES), complex)
    current[index["lo"]] = SOURCE_VOLTS / 50
    volts = np.linalg.solve(admittance, current)
    return {name: volts[i] for name, i in index.items()}


def figures(values, frequency, scale):
    v = solve(values, frequency, scale)
    plus, minus = v["outp"] - v["vss"], v["outn"] - v["vss"]
    ratio = plus / -minus
    reflection = abs((2 * v["lo"] - SOURCE_VOLTS) / SOURCE_VOLTS)
    return {"common_mode_mv": 1e3 * abs(plus + minus) / 2, "side_mv": 1e3 * abs(plus - minus) / 2,
            "imbalance_db": 20 * math.log10(abs(ratio)), "phase_error_deg": math.degrees(np.angle(ratio)),
            "return_loss_db": -20 * math.log10(reflection), "vss_mv": 1e3 * abs(v["vss"]),
            "lo_gnd_mv": 1e3 * abs(v["lo_gnd"])}


def cost(values):
    if min(values) <= 0.05:
        return 1e6
    worst, penalty = 0.0, 0.0
    for scale in CORNERS:
        at_lo = figures(values, F_LO, scale)
        worst = max(worst, at_lo["common_mode_mv"])
        penalty += 3 * max(0, 20 - at_lo["return_loss_db"]) + 0.5 * max(0, 195 - at_lo["side_mv"])
        penalty += 0.3 * max(0, figures(values, F_TEST_LO, scale)["common_mode_mv"] - 8)
    return worst + penalty


def fit():
    starts = np.random.default_rng(2)
    best = None
    for _ in range(40):
        start = [starts.uniform(0.8, 3) if kind == "L" else starts.uniform(0.2, 1.2) for kind in "LCLCLC"]
        result = minimize(cost, start, method="Nelder-Mead", options={"maxiter": 6000, "xatol": 1e-5, "fatol": 1e-5})
        if best is None or result.fun < best.fun:
            best = result
    return best.x


def main(argv):
    if len(argv) == 8 and argv[1] == "--check":
        values = [float(word) for word in argv[2:]]
    elif len(argv) == 1:
        values = fit()
    else:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    print("L1 %.3f nH  C1 %.3f pF  L3 %.3f nH  C2 %.3f pF  L2 %.3f nH  C3 %.3f pF" % tuple(values))
    for frequency in (F_LO, F_TEST_LO):
        for scale in CORNERS:
            row = figures(values, frequency, scale)
            print(f"{frequency / 1e9:.1f} GHz, capacitance x{scale:.1f}: " + ", ".join(f"{k} {v:.2f}" for k, v in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
