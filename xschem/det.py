"""det: the test-mode squaring detector (hand-written description; tools/schgen.py types out det.sch).

QD takes the combiner node IN through CC (~50 fF); QR is its matched reference branch with the
same base feed and no signal. Both mirror QC in bias (VDB, always on: ~20 uA keep-alive + IDET
10 uA), so each runs ~30 uA with its emitter at VSS: the mean collector current rises as
I0(v/Vt), i.e. by I x v^2 / (4 Vt^2) for small v. sg13_hv cascodes on VCAS (always on) hold
both collectors at ~Vbe, so no HBT here sees more than ~0.8 V with test on or off. rppd loads
from VCC give DN (detector) and RN (reference); an sg13_hv source follower reads DN, RN or VCC
itself (the top of the loads: the follower's own offset) as SEL_REF and SEL_ZERO choose, so the
tester takes differences through one follower. Its sink (3 VSINK units, 0.3 mA) runs only while
DBIAS is high. SEL_REF, SEL_ZERO, DBIAS are VCC-domain logic (lvl_shift outputs).
"""
from schgen import Cell

CELL = Cell("det", "IN:in VCC:io VSS:io VCAS:in VDB:in VSINK:in DBIAS:in SEL_REF:in SEL_ZERO:in FO:out",
            "squaring detector with matched reference branch and follower to test_sw")
A = CELL.add
# --- detector and reference
A("cap_cmim", "CC", {"c0": "IN", "c1": "BD"}, w="5.75u", l="5.75u",
  why="~50 fF AC coupling from the combiner node: a light load on CN (612 ohm at 5.2 GHz)")
A("rppd", "RBD", {"P": "VDB", "M": "BD"}, w="0.5u", l="38.8u",
  why="20 kohm base feed from VDB: >> 612 ohm of CC, so the RF stays on the base; 30 uA / beta drops < 1 mV")
A("rppd", "RBR", {"P": "VDB", "M": "BR"}, w="0.5u", l="38.8u", why="same feed for the reference base")
A("cap_cmim", "CBR", {"c0": "BR", "c1": "VSS"}, w="5.75u", l="5.75u",
  why="50 fF: the reference base sees the same RC as the detector base")
A("npn13G2", "QD", {"C": "XD", "B": "BD", "E": "VSS", "S": "VSS"}, Nx="1",
  why="squaring device, Nx 1 as QC (mirror 1:1, ~30 uA); emitter at VSS so the full I0(v/Vt) shows")
A("npn13G2", "QR", {"C": "XR", "B": "BR", "E": "VSS", "S": "VSS"}, Nx="1",
  why="matched reference branch, separate instance beside QD")
A("sg13_hv_nmos", "MCD", {"D": "DN", "G": "VCAS", "S": "XD", "B": "VSS"}, w="6u", l="1u", ng="1",
  why="cascode on VCAS: 3 x MNC0's width at 3 x its current, so XD ~ Vbe, QD Vce ~0.75 V")
A("sg13_hv_nmos", "MCR", {"D": "RN", "G": "VCAS", "S": "XR", "B": "VSS"}, w="6u", l="1u", ng="1",
  why="reference cascode, same as MCD")
A("rppd", "RLD", {"P": "VCC", "M": "DN"}, w="1u", l="61.64u",
  why="16 kohm load: 30 uA x 16 k ~0.45 V level; change 0.45 V x 0.58 v^2/(4 Vt^2), >= 50 mV on TEST at 30 mV")
A("rppd", "RLR", {"P": "VCC", "M": "RN"}, w="1u", l="61.64u", why="reference load, same as RLD")
A("cap_cmim", "CFD", {"c0": "DN", "c1": "VCC"}, w="18u", l="18u",
  why="0.5 pF to VCC: filters the 5.2 GHz and beat terms, tau 8 ns, follows VCC as the load does")
A("cap_cmim", "CFR", {"c0": "RN", "c1": "VCC"}, w="18u", l="18u", why="same filter on RN")
# --- input select of the follower (sg13_hv pmos: the levels sit near VCC)
A("sg13_hv_pmos", "MSD1", {"D": "DM", "G": "SEL_REF", "S": "DN", "B": "VCC"}, w="2u", l="0.45u", ng="1",
  why="DN selected while SEL_REF and SEL_ZERO are both low (series pair); drives a gate only")
A("sg13_hv_pmos", "MSD2", {"D": "FI", "G": "SEL_ZERO", "S": "DM", "B": "VCC"}, w="2u", l="0.45u", ng="1",
  why="second of the series pair")
A("sg13_hv_pmos", "MSR", {"D": "FI", "G": "SRB", "S": "RN", "B": "VCC"}, w="2u", l="0.45u", ng="1",
  why="RN selected by SEL_REF")
A("sg13_hv_pmos", "MSZ", {"D": "FI", "G": "SZB", "S": "VCC", "B": "VCC"}, w="2u", l="0.45u", ng="1",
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
A("sg13_hv_nmos", "MF", {"D": "VCC", "G": "FI", "S": "FO", "B": "VSS"}, w="60u", l="0.45u", ng="12",
  why="source follower, wide for gm ~6 mS at 0.3 mA: R_out <= 200 ohm (DR8)")
A("sg13_hv_nmos", "MFS", {"D": "FO", "G": "DBIAS", "S": "FK", "B": "VSS"}, w="10u", l="0.45u", ng="2",
  why="enables the follower's sink with DBIAS; wide so it costs the sink little headroom")
A("sg13_hv_nmos", "MK", {"D": "FK", "G": "VSINK", "S": "VSS", "B": "VSS"}, w="30u", l="1u", ng="6",
  why="follower sink: 3 VSINK units, 0.3 mA, only in test mode")
for net, c in [("BD", "3f"), ("DN", "10f"), ("RN", "10f"), ("FI", "10f"), ("FO", "15f"), ("XD", "3f"), ("XR", "3f")]:
    A("cap_cpara", f"CP_{net}", {"c0": net, "c1": "VSS"}, C=c, why=f"estimated wire load of {net}")
