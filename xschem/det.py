"""det: the test-mode squaring detector (hand-written description; tools/schgen.py types out det.sch).

The squarer is an emitter-coupled pair: QA takes the combiner node IN through CC (~50 fF), QB sits
on the RF ground V_BB, both on a tail I_T. Their common emitter E moves by v/2 + Vt ln cosh(v/2Vt):
the RF half is filtered off (RF, CF), and the DC rise Vt ln cosh(v/2Vt) ~ v^2/(16 Vt) is even in v, so
the 2xLO common mode on CN makes no odd-order cross term with the wanted tone and its image (2xLO =
wanted + image in frequency) and the law stays square with the LO on. QD, its base on the filtered E,
turns that rise into current: I_D exp(dV_E/Vt), a relative rise x = k v^2/(4 Vt^2), the law the
estimator assumes. A translinear loop fixes I_D: V_BB = 2 Vbe of the stack QS1/QS2 at I_s, so
Vbe_A(I_T/2) + Vbe_D(I_D) = 2 Vbe(I_s) and I_D = I_s^2/(I_T/2). A 100 kohm bleeder from VCC lifts V_BB
while VCC ramps, before the mirror runs, and half of each base capacitance goes to VCC, so the pair's
bases follow half of a fast step and never sit at 0 V under a risen CT. Every current mirrors QC in bias (VDB,
always on: ~20 uA keep-alive + IDET 10 uA, ~30 uA a unit), so no HBT here is starved with test off or
without IREF. The reference branch is the same loop without RF (QRA at half the tail); since its
devices are not the detector's, the estimate divides by the detector's own IF-off drop and reads
the reference only as a bias screen (design notes: 2.4 dB on one mismatch seed otherwise). sg13_hv
cascodes on VCAS (always on) hold QD, QR and the mirror at ~Vbe; the pair's collectors sit one Vbe
below VCC (QL), so no HBT sees more than ~1.25 V. rppd loads from VCC give DN (detector) and RN
(reference); an sg13_hv source follower reads DN, RN or VCC itself (the top of the loads: the
follower's own offset) as SEL_REF and SEL_ZERO choose, so the tester takes differences through one
follower. Its sink (20 VSINK units, 2 mA) runs only while DBIAS is high. SEL_REF, SEL_ZERO, DBIAS
are VCC-domain logic (lvl_shift outputs).
"""
from schgen import Cell

CELL = Cell("det", "IN:in VCC:io VSS:io VCAS:in VDB:in VSINK:in DBIAS:in SEL_REF:in SEL_ZERO:in FO:out",
            "emitter-coupled-pair squaring detector with matched reference branch and follower to test_sw")
A = CELL.add
# --- bias: V_BB = 2 Vbe at I_s = 60 uA (two QC units through a pmos mirror)
A("npn13G2", "QM1", {"C": "PM", "B": "VDB", "E": "VSS", "S": "VSS"}, Nx="1",
  why="one QC unit (~30 uA) of I_s; two separate instances give I_s = 60 uA")
A("npn13G2", "QM2", {"C": "PM", "B": "VDB", "E": "VSS", "S": "VSS"}, Nx="1", why="second unit of I_s")
A("sg13_hv_nmos", "MCM", {"D": "PD", "G": "VCAS", "S": "PM", "B": "VSS"}, w="12u", l="1u", ng="2",
  why="cascode on VCAS: QM1/QM2 collectors at ~Vbe (0.69 V at fast_hot 2.65 V, not VCC - Vsg = 1.3 V)")
A("sg13_hv_pmos", "MP1", {"D": "PD", "G": "PD", "S": "VCC", "B": "VCC"}, w="24u", l="1u", ng="4",
  why="pmos mirror diode at I_s; wide so Vsg ~1.05 V at slow_cold leaves MP2 0.67 V of Vsd, saturated")
A("sg13_hv_pmos", "MP2", {"D": "VBB", "G": "PD", "S": "VCC", "B": "VCC"}, w="24u", l="1u", ng="4",
  why="sources I_s into the V_BB stack, 1:1 with MP1")
A("npn13G2", "QS1", {"C": "VBB", "B": "VBB", "E": "NS", "S": "VSS"}, Nx="1",
  why="upper diode of V_BB = 2 Vbe(I_s); Nx 1 as the pair and QD, so the loop gives I_D = I_s^2/(I_T/2) = 60 uA")
A("npn13G2", "QS2", {"C": "NS", "B": "NS", "E": "VSS", "S": "VSS"}, Nx="1", why="lower diode of V_BB")
A("rppd", "RBL", {"P": "VCC", "M": "VBB"}, w="0.5u", l="194.343u",
  why="100 kohm bleeder: V_BB comes up with VCC (2 Vbe at a few uA) before the pmos mirror can run "
      "(VCC under ~2.3 V): without it the pair's bases sat near 0 while CT followed VCC, QRA 1.57 V Vce "
      "(vce_safety, slow_cold); adds ~10 uA to I_s, which the reference branch shares")
A("cap_cmim", "CVB", {"c0": "VBB", "c1": "VSS"}, w="18.4u", l="18.4u",
  why="0.5 pF, half of V_BB's 1 pF: V_BB quiet for the three base feeds, settling in ~1 ns through the stack's ~1 kohm")
A("cap_cmim", "CVB2", {"c0": "VBB", "c1": "VCC"}, w="18.4u", l="18.4u",
  why="the other half to VCC: V_BB follows half of a fast VCC step, as CT does one Vbe down (all of it to VSS "
      "left the pair's bases at 0.2 V under a risen CT, QRA 2.2 V on a 10 ns ramp)")
# --- pair collectors: one Vbe below VCC
A("npn13G2", "QL1", {"C": "VCC", "B": "VCC", "E": "CT", "S": "VSS"}, Nx="2",
  why="HBT diode: CT = VCC - Vbe tracks the pair's 2 Vbe bases: pair Vce 0.68 V (slow_cold 2.35 V) to 1.24 V (fast_hot 2.65 V)")
A("npn13G2", "QL2", {"C": "VCC", "B": "VCC", "E": "CT", "S": "VSS"}, Nx="2",
  why="second half of the 180 uA collector diode (two Nx 2: no Nx above 2)")
# --- detector pair, tail, filter, QD
A("cap_cmim", "CC", {"c0": "IN", "c1": "BA"}, w="5.75u", l="5.75u",
  why="~50 fF from the combiner node: 0.85 of CN on QA's base at 5.2 GHz, a light load on CN (612 ohm)")
A("rppd", "RBA", {"P": "VBB", "M": "BA"}, w="0.5u", l="38.8u",
  why="20 kohm base feed from V_BB: >> 612 ohm of CC, so the RF stays on the base; its 0.2 uA base current drops 4 mV, as RBB and RBR do for QB and QRA")
A("rppd", "RBB", {"P": "VBB", "M": "BB"}, w="0.5u", l="38.8u",
  why="QB's feed, same as RBA: the pair stays balanced (an offset would give the law an odd part)")
A("cap_cmim", "CBB", {"c0": "BB", "c1": "VSS"}, w="12.9u", l="12.9u",
  why="~0.25 pF, half of QB's 0.5 pF RF ground (61 ohm at 5.2 GHz against the 20 kohm feed)")
A("cap_cmim", "CBB2", {"c0": "BB", "c1": "VCC"}, w="12.9u", l="12.9u",
  why="the other half to VCC, so QB's base follows V_BB on a fast VCC step instead of lagging 10 ns behind its feed")
A("npn13G2", "QA", {"C": "CT", "B": "BA", "E": "E", "S": "VSS"}, Nx="1",
  why="pair device with the RF, Nx 1 as QS1/QS2 and QD (translinear loop)")
A("npn13G2", "QB", {"C": "CT", "B": "BB", "E": "E", "S": "VSS"}, Nx="1",
  why="pair device on the RF ground, separate instance beside QA")
for k in range(1, 5):
    A("npn13G2", f"QT{k}", {"C": "E", "B": "VDB", "E": "VSS", "S": "VSS"}, Nx="1",
      why="tail unit (~30 uA from QC); four give I_T = 120 uA: E follows the common half of the RF through ~Vt/I_T = 210 ohm")
A("rppd", "RF", {"P": "E", "M": "F"}, w="0.5u", l="9.7u",
  why="5 kohm: with CF a 170 MHz low-pass, E's RF (16 mV at 5.2 GHz) down to < 1 mV on QD's base; 0.1 uA base current drops 0.5 mV")
A("cap_cmim", "CF", {"c0": "F", "c1": "VSS"}, w="11u", l="11u", why="~183 fF of the low-pass")
A("npn13G2", "QD", {"C": "XD", "B": "F", "E": "VSS", "S": "VSS"}, Nx="1",
  why="turns E's DC rise into current, I_D exp(dV_E/Vt): x = k v^2/(4 Vt^2) with k fixed by CC and the pair's 1/2")
A("sg13_hv_nmos", "MCD", {"D": "DN", "G": "VCAS", "S": "XD", "B": "VSS"}, w="12u", l="1u", ng="2",
  why="cascode on VCAS: QD's collector at ~Vbe (0.7-0.8 V); 12u for 60 uA, near MNC0's current density")
A("rppd", "RLD", {"P": "VCC", "M": "DN"}, w="1u", l="29u",
  why="~7.5 kohm: 60 uA x 7.5 k ~0.39 V below VCC; x ~0.1 at -30 dBm IF gives ~35 mV on DN")
A("cap_cmim", "CFD", {"c0": "DN", "c1": "VCC"}, w="8u", l="8u",
  why="~97 fF to VCC: 0.7 ns with RLD (QD's current is already filtered), follows VCC as the load does")
# --- reference branch: the same loop, no RF
A("rppd", "RBR", {"P": "VBB", "M": "BR"}, w="0.5u", l="38.8u", why="QRA's feed, same as RBA and RBB")
A("cap_cmim", "CBR", {"c0": "BR", "c1": "VSS"}, w="12.9u", l="12.9u", why="same as CBB")
A("cap_cmim", "CBR2", {"c0": "BR", "c1": "VCC"}, w="12.9u", l="12.9u", why="same as CBB2")
A("npn13G2", "QRA", {"C": "CT", "B": "BR", "E": "ER", "S": "VSS"}, Nx="1",
  why="reference pair: one device at half the tail, QA/QB's current density, so ER = E without RF")
A("npn13G2", "QRT1", {"C": "ER", "B": "VDB", "E": "VSS", "S": "VSS"}, Nx="1", why="reference tail unit, 2 x 30 uA = I_T/2")
A("npn13G2", "QRT2", {"C": "ER", "B": "VDB", "E": "VSS", "S": "VSS"}, Nx="1", why="reference tail unit")
A("rppd", "RFR", {"P": "ER", "M": "FR"}, w="0.5u", l="9.7u", why="same filter as RF, so QR's base sees the same drop")
A("cap_cmim", "CFRF", {"c0": "FR", "c1": "VSS"}, w="11u", l="11u", why="same as CF")
A("npn13G2", "QR", {"C": "XR", "B": "FR", "E": "VSS", "S": "VSS"}, Nx="1",
  why="matched reference of QD, separate instance beside it")
A("sg13_hv_nmos", "MCR", {"D": "RN", "G": "VCAS", "S": "XR", "B": "VSS"}, w="12u", l="1u", ng="2",
  why="reference cascode, same as MCD")
A("rppd", "RLR", {"P": "VCC", "M": "RN"}, w="1u", l="29u", why="reference load, same as RLD")
A("cap_cmim", "CFR", {"c0": "RN", "c1": "VCC"}, w="8u", l="8u", why="same filter on RN")
# --- input select of the follower (sg13_hv pmos: the levels sit near VCC)
A("sg13_hv_pmos", "MSD1", {"D": "DM", "G": "SEL_REF", "S": "DN", "B": "VCC"}, w="6u", l="0.45u", ng="1",
  why="DN selected while SEL_REF and SEL_ZERO are both low (series pair); drives MF's gate: at 2u the pair's "
      "~8 kohm with the gate left each test-mode reading a slow tail")
A("sg13_hv_pmos", "MSD2", {"D": "FI", "G": "SEL_ZERO", "S": "DM", "B": "VCC"}, w="6u", l="0.45u", ng="1",
  why="second of the series pair")
A("sg13_hv_pmos", "MSR", {"D": "FI", "G": "SRB", "S": "RN", "B": "VCC"}, w="6u", l="0.45u", ng="1",
  why="RN selected by SEL_REF; as wide as the DN pair, so both paths load their loads alike")
A("sg13_hv_pmos", "MSZ", {"D": "FI", "G": "SZB", "S": "VCC", "B": "VCC"}, w="6u", l="0.45u", ng="1",
  why="the top of the loads (VCC) selected by SEL_ZERO: the follower's offset")
A("sg13_hv_pmos", "MIRP", {"D": "SRB", "G": "SEL_REF", "S": "VCC", "B": "VCC"}, w="1u", l="0.45u", ng="1",
  why="SEL_REF inverter (VCC domain)")
A("sg13_hv_nmos", "MIRN", {"D": "SRB", "G": "SEL_REF", "S": "VSS", "B": "VSS"}, w="0.5u", l="0.45u", ng="1",
  why="SEL_REF inverter, nmos half")
A("sg13_hv_pmos", "MIZP", {"D": "SZB", "G": "SEL_ZERO", "S": "VCC", "B": "VCC"}, w="1u", l="0.45u", ng="1",
  why="SEL_ZERO inverter (VCC domain)")
A("sg13_hv_nmos", "MIZN", {"D": "SZB", "G": "SEL_ZERO", "S": "VSS", "B": "VSS"}, w="0.5u", l="0.45u", ng="1",
  why="SEL_ZERO inverter, nmos half")
# --- follower
A("sg13_hv_nmos", "MF", {"D": "VCC", "G": "FI", "S": "FO", "B": "VSS"}, w="120u", l="0.45u", ng="24",
  why="source follower at 2 mA: ~1/gm ~60 ohm, so TEST's 50 pF settles in ~4 ns with S1; 240u doubled the gate "
      "that DN drives through the select switches and slowed DN to ~4 ns")
A("sg13_hv_nmos", "MFS", {"D": "FO", "G": "DBIAS", "S": "FK", "B": "VSS"}, w="60u", l="0.45u", ng="12",
  why="enables the follower's sink with DBIAS; wide so it costs the 2 mA sink little headroom")
A("sg13_hv_nmos", "MK", {"D": "FK", "G": "VSINK", "S": "VSS", "B": "VSS"}, w="200u", l="1u", ng="40",
  why="follower sink: 20 VSINK units, 2 mA, only in test mode: TEST falls at 40 mV/ns into 50 pF")
for net, c in [("BA", "3f"), ("BB", "3f"), ("E", "5f"), ("F", "3f"), ("VBB", "10f"), ("CT", "10f"), ("DN", "10f"), ("RN", "10f"),
               ("FI", "10f"), ("FO", "15f"), ("XD", "3f"), ("XR", "3f")]:
    A("cap_cpara", f"CP_{net}", {"c0": net, "c1": "VSS"}, C=c, why=f"estimated wire load of {net}")
