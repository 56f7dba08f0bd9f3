"""c1: the LC current combiner's capacitors (hand-written description; tools/schgen.py types out c1.sch).

C_1 between the combiner nodes CP (A) and CN (B), and a common-mode branch: CA from CP and CB from CN
to a middle node M, M to VSS through RM. The quad puts a large 2xLO common-mode current on CP and CN
(~0.5 mA pk: its emitters swing at 2xLO into the if_gm collectors' capacitance). C_1 carries no
common mode, so with C_1 alone each node saw L_S with only its own ~60 fF: a common-mode resonance
near 13.5 GHz, ~250 ohm at 9.8 GHz and 153 mV pk of 2xLO on CN (tt), which saturated the test
detector and left the RF pad with -13 dBm at 9.8 GHz. CA and CB move that resonance to ~6.8 GHz, so
at 2xLO (9.8 GHz; 11 GHz at LO 5.5 GHz) the nodes are capacitive, ~100 ohm. For the differential
mode M is a virtual ground (CA and CB in series are part of C_1), so RM damps only the common-mode
resonance, which would otherwise ring (Q ~14) and, through CN's extra load, bend the differential
response at 5.8 GHz. C_1 is cut so that the differential tuning, w_R^2 L_S (2 C_1 + C_A + C_node) = 1,
stays where it was (2 C_1 + C_A = 2 x 176.7 fF).
"""
from schgen import Cell

CELL = Cell("c1", "A:io B:io VSS:io",
            "combiner capacitors: series C_1 (CP-CN) and a damped common-mode branch to VSS")
A = CELL.add
A("cap_cmim", "C1", {"c0": "A", "c1": "B"}, w="7.1u", l="7.1u",
  why="76.7 fF: 2 C_1 + C_A = 353 fF keeps w_R = 1/sqrt(L_S (2 C_1 + C_A + C_node)) at 5.2 GHz with L_S 2.3 nH "
      "and ~55 fF a node; retune on the extracted typical")
A("cap_cmim", "CA", {"c0": "A", "c1": "M"}, w="11.49u", l="11.49u",
  why="200 fF, CP to M: common-mode resonance 13.5 -> ~6.8 GHz, 2xLO on CN 153 -> ~60 mV pk (tt)")
A("cap_cmim", "CB", {"c0": "B", "c1": "M"}, w="11.49u", l="11.49u",
  why="200 fF, CN to M, as CA: M stays the differential mode's virtual ground")
A("rsil", "RM", {"P": "M", "M": "VSS"}, w="2u", l="5.86u",
  why="25 ohm: common-mode peak 945 -> 210 ohm (Q ~14 -> ~3) at a cost of 0.37 dB of differential peak (CN's "
      "extra load makes M not quite a virtual ground); 2xLO node impedance 88 -> 101 ohm; to VSS, where "
      "the quad's common-mode current returns (its tail), not through the VCC bond wire")
A("cap_cpara", "CP_M", {"c0": "M", "c1": "VSS"}, C="5f", why="estimated wire load of M")
