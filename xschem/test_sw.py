"""test_sw: puts the detector follower (DBIAS) or IREP (REP_ON) on TEST (hand-written description;
tools/schgen.py types out test_sw.sch).

S1 (an sg13_hv transmission gate) passes the follower output FO (~1.1-1.6 V) into the tester's 1 Mohm // 50 pF;
S2 (sg13_hv nmos) passes the tail replica's sink current from a tester pin held at 1.0 V.
Break-before-make in the VCC domain: a cross-coupled NAND pair, each switch closing only when
the other's gate is seen off (S1 waits for S2's gate through INV S2K, S2 waits for S1's nmos gate
through INV S1K), so a TEST_SEL change never closes both onto the tester pin. With DBIAS and REP_ON both
low (test off, or DVDD absent: the level shifters then give low) both switches are open.
"""
from schgen import Cell

CELL = Cell("test_sw", "FO:in IREP:io DBIAS:in REP_ON:in TEST:io VCC:io VSS:io",
            "test pin switches with break-before-make")
A = CELL.add
LP, LN = dict(w="1u", l="0.45u", ng="1"), dict(w="1u", l="0.45u", ng="1")
A("sg13_hv_pmos", "MS1", {"D": "TEST", "G": "S1B", "S": "FO", "B": "VCC"}, w="160u", l="0.45u", ng="32",
  why="follower to TEST: ~0.12 kohm at 1.4 V source (ss, -40 C); with the follower ~80 ohm in all, so the tester's "
      "50 pF settles in ~4 ns (at 40u, 8.7 ns set the test_mode bench's length); off < 10 nA")
A("sg13_hv_nmos", "MS1N", {"D": "TEST", "G": "S1", "S": "FO", "B": "VSS"}, w="160u", l="0.45u", ng="32",
  why="nmos half of the S1 gate: at ss, -40 C, 2.35 V the pmos alone does not pass FO ~1.0 V; ~80 ohm")
A("sg13_hv_nmos", "MS2", {"D": "TEST", "G": "S2", "S": "IREP", "B": "VSS"}, w="20u", l="0.45u", ng="4",
  why="IREP to TEST: ~0.4 kohm at the 1.0 V pin, 0.1 V drop at 0.3 mA")
# S1B = NAND(DBIAS, S2K): S1 closes (S1B low) only with DBIAS high and S2's gate seen low
A("sg13_hv_pmos", "MA1", {"D": "S1B", "G": "DBIAS", "S": "VCC", "B": "VCC"}, **LP, why="NAND S1B, pull-up 1")
A("sg13_hv_pmos", "MA2", {"D": "S1B", "G": "S2K", "S": "VCC", "B": "VCC"}, **LP, why="NAND S1B, pull-up 2")
A("sg13_hv_nmos", "MA3", {"D": "S1B", "G": "DBIAS", "S": "NA", "B": "VSS"}, w="2u", l="0.45u", ng="1",
  why="NAND S1B, series pull-down 1 (2x for the series pair)")
A("sg13_hv_nmos", "MA4", {"D": "NA", "G": "S2K", "S": "VSS", "B": "VSS"}, w="2u", l="0.45u", ng="1",
  why="NAND S1B, series pull-down 2")
A("sg13_hv_pmos", "ME1", {"D": "S1", "G": "S1B", "S": "VCC", "B": "VCC"}, w="2u", l="0.45u", ng="1",
  why="S1 nmos-gate driver (inverter of S1B)")
A("sg13_hv_nmos", "ME2", {"D": "S1", "G": "S1B", "S": "VSS", "B": "VSS"}, w="1u", l="0.45u", ng="1",
  why="S1 nmos-gate driver, nmos half")
A("sg13_hv_pmos", "MF1", {"D": "S1K", "G": "S1", "S": "VCC", "B": "VCC"}, w="0.3u", l="2u", ng="1",
  why="senses S1's nmos gate: slow (long) inverter, adds ~1 ns of break before S2 closes")
A("sg13_hv_nmos", "MF2", {"D": "S1K", "G": "S1", "S": "VSS", "B": "VSS"}, w="0.3u", l="2u", ng="1",
  why="S1 sense inverter, nmos half")
# S2B = NAND(REP_ON, S1K): S2 closes only with REP_ON high and S1's nmos gate seen low (S1 open)
A("sg13_hv_pmos", "MB1", {"D": "S2B", "G": "REP_ON", "S": "VCC", "B": "VCC"}, **LP, why="NAND S2B, pull-up 1")
A("sg13_hv_pmos", "MB2", {"D": "S2B", "G": "S1K", "S": "VCC", "B": "VCC"}, **LP, why="NAND S2B, pull-up 2")
A("sg13_hv_nmos", "MB3", {"D": "S2B", "G": "REP_ON", "S": "NB", "B": "VSS"}, w="2u", l="0.45u", ng="1",
  why="NAND S2B, series pull-down 1")
A("sg13_hv_nmos", "MB4", {"D": "NB", "G": "S1K", "S": "VSS", "B": "VSS"}, w="2u", l="0.45u", ng="1",
  why="NAND S2B, series pull-down 2")
A("sg13_hv_pmos", "MC1", {"D": "S2", "G": "S2B", "S": "VCC", "B": "VCC"}, w="2u", l="0.45u", ng="1",
  why="S2 gate driver (inverter)")
A("sg13_hv_nmos", "MC2", {"D": "S2", "G": "S2B", "S": "VSS", "B": "VSS"}, **LN, why="S2 gate driver, nmos half")
A("sg13_hv_pmos", "MD1", {"D": "S2K", "G": "S2", "S": "VCC", "B": "VCC"}, w="0.3u", l="2u", ng="1",
  why="senses S2's gate: slow (long) inverter, adds ~1 ns of break before S1 closes")
A("sg13_hv_nmos", "MD2", {"D": "S2K", "G": "S2", "S": "VSS", "B": "VSS"}, w="0.3u", l="2u", ng="1",
  why="S2 sense inverter, nmos half")
for net, c in [("TEST", "20f"), ("FO", "10f"), ("IREP", "10f"), ("S1B", "5f"), ("S2", "5f"), ("S2K", "3f"), ("S1", "5f"), ("S1K", "3f")]:
    A("cap_cpara", f"CP_{net}", {"c0": net, "c1": "VSS"}, C=c, why=f"estimated wire load of {net}")
