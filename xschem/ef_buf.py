"""ef_buf: the RF output emitter follower (hand-written description; tools/schgen.py types out ef_buf.sch).

IN is the combiner node CN (DC = VCC through L_S); OUT is the RF pad (DC ~VCC - 0.87 V), driving
50 ohm through the bench's DC block with 146 fF of pad and ESD. Six npn13G2 of Nx 2 share 8 mA
from an sg13_hv sink of 80 VSINK units; a 150 ohm base stopper keeps the follower's input
resistance positive above the tank's resonance, where 15-30 ohm let it oscillate at 13.5 GHz.
A 27 ohm back-termination from the emitters E to the pad carries no DC (the sink is on E).
"""
from schgen import Cell

CELL = Cell("ef_buf", "IN:in OUT:out VSINK:in VCC:io VSS:io",
            "emitter follower to the RF pad: 6 x npn13G2 Nx 2, 150 ohm base stopper, 8 mA sg13_hv sink, 27 ohm back-termination")
CELL.add("rppd", "RSTOP", {"P": "IN", "M": "BI"}, w="2u", l="0.9u",
         why="base stopper 151 ohm: 15-30 ohm let the follower oscillate at 13.5 GHz, ~67 ohm rang at 14.6 GHz; 151 ohm is 2x that onset, costs ~0.5 dB")
for k in range(6):
    CELL.add("npn13G2", f"QF{k + 1}", {"C": "VCC", "B": "BI", "E": "E", "S": "VSS"}, Nx="2",
             why="one of 6 Nx 2 at 1.33 mA (near peak fT 270 GHz): re+RE ~5 ohm, small against RBT and the 50 ohm load (77 ohm)")
CELL.add("sg13_hv_nmos", "MSINK", {"D": "E", "G": "VSINK", "S": "VSS", "B": "VSS"}, w="10u", l="1u", ng="2", m="80",
         why="80 units of the VSINK reference (100 uA each): 8 mA, VSS-referenced; hv as E sits at ~1.6 V; saturated above 0.5 V")
CELL.add("rppd", "RBT", {"P": "E", "M": "OUT"}, w="10u", l="0.77u",
         why="27 ohm (7 + 260 x 0.77/10) back-termination: lowers everything at RFOUT by 3.5 dB, so the if_gm "
             "offset's LO leakage too (isolation at slow_cold, 24 seeds extracted: 28.3 dB without it), and brings the "
             "output near 32 ohm for the 50 ohm load; RF current only, ~0.7 mA pk")
CELL.add("cap_cpara", "CW_IN", {"c0": "IN", "c1": "VSS"}, C="5f", why="wire from the combiner node to the stopper, ~40 um")
CELL.add("cap_cpara", "CW_BI", {"c0": "BI", "c1": "VSS"}, C="5f", why="base bus over six devices, ~40 um")
CELL.add("cap_cpara", "CW_E", {"c0": "E", "c1": "VSS"}, C="15f", why="emitter bus over the sink array (80 units, ~60 um)")
CELL.add("cap_cpara", "CW_OUT", {"c0": "OUT", "c1": "VSS"}, C="5f", why="from the back-termination to the pad")
CELL.add("cap_cpara", "CW_VS", {"c0": "VSINK", "c1": "VSS"}, C="10f", why="VSINK gate bus over the sink array")
