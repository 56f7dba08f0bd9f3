"""lvl_shift: 1.2 V logic (DVDD) to VCC logic (hand-written description; tools/schgen.py types out lvl_shift.sch).

A current-mirror shifter, not a latch, so it holds no state: A high turns on MN1, whose current
through the sg13_hv PMOS mirror MP1/MP2 pulls Z to VCC; A low (with DVDD) pulls Z down hard
through MN2 on A's complement; with DVDD absent (A and AB both at 0 V) nothing pulls Z up and the
always-on weak MN3 holds it low, so Y is low: a defined default (DR7). Static current only while
A is high (test mode). Sized at its weakest crossing: ss, -40 C, DVDD 1.08 V, VCC 2.65 V.
"""
from schgen import Cell

CELL = Cell("lvl_shift", "A:in Y:out DVDD:io VCC:io VSS:io",
            "1.2 V -> VCC level shifter, stateless, Y low when DVDD is absent")
A = CELL.add
A("sg13_lv_pmos", "MIP", {"D": "AB", "G": "A", "S": "DVDD", "B": "DVDD"}, w="1u", l="0.13u", ng="1",
  why="input inverter on DVDD: AB drives the pull-down MN2")
A("sg13_lv_nmos", "MIN", {"D": "AB", "G": "A", "S": "VSS", "B": "VSS"}, w="0.5u", l="0.13u", ng="1",
  why="input inverter, nmos half")
A("sg13_hv_nmos", "MN1", {"D": "X", "G": "A", "S": "VSS", "B": "VSS"}, w="1u", l="0.7u", ng="1",
  why="pulls the mirror with DVDD on its gate: ~15 uA at ss, -40 C, 1.08 V; small so ff/hot/1.32 V stays < 60 uA")
A("sg13_hv_pmos", "MP1", {"D": "X", "G": "X", "S": "VCC", "B": "VCC"}, w="2u", l="0.45u", ng="1",
  why="mirror diode: no current, no pull-up, while A is low")
A("sg13_hv_pmos", "MP2", {"D": "Z", "G": "X", "S": "VCC", "B": "VCC"}, w="4u", l="0.45u", ng="1",
  why="mirror output, 2 x MP1: pulls Z up against MN3 with margin at the weakest crossing")
A("sg13_hv_nmos", "MN2", {"D": "Z", "G": "AB", "S": "VSS", "B": "VSS"}, w="2u", l="0.45u", ng="1",
  why="fast pull-down of Z while A is low and DVDD is present")
A("sg13_hv_nmos", "MN3", {"D": "Z", "G": "VCC", "S": "VSS", "B": "VSS"}, w="0.3u", l="5u", ng="1",
  why="always-on weak pull-down (a few uA): Z, Y low within ~10 ns with DVDD absent; MP2 (2 x MN1) outruns it")
A("sg13_hv_pmos", "MB1P", {"D": "ZB", "G": "Z", "S": "VCC", "B": "VCC"}, w="1u", l="0.45u", ng="1",
  why="buffer inverter 1: squares Z's slow edges")
A("sg13_hv_nmos", "MB1N", {"D": "ZB", "G": "Z", "S": "VSS", "B": "VSS"}, w="0.5u", l="0.45u", ng="1",
  why="buffer inverter 1, nmos half")
A("sg13_hv_pmos", "MB2P", {"D": "Y", "G": "ZB", "S": "VCC", "B": "VCC"}, w="4u", l="0.45u", ng="1",
  why="output inverter: drives a few hv gates and wire in the VCC domain")
A("sg13_hv_nmos", "MB2N", {"D": "Y", "G": "ZB", "S": "VSS", "B": "VSS"}, w="2u", l="0.45u", ng="1",
  why="output inverter, nmos half")
for net, c in [("X", "3f"), ("Z", "3f"), ("Y", "10f")]:
    A("cap_cpara", f"CP_{net}", {"c0": net, "c1": "VSS"}, C=c, why=f"estimated wire load of {net}")
