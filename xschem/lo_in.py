"""lo_in: the LO input, 100 ohm termination, AC coupling and the quad base feed (hand-written
description; tools/schgen.py types out lo_in.sch).

The LO pads sit at 0 V DC on the centre-tapped termination; C_c couples them to the quad bases,
which the base-feed resistors hold at VBQ (VCC - K + Vbe, from the bias block).
"""
from schgen import Cell

CELL = Cell("lo_in", "LOP:in LON:in BP:out BN:out VBQ:in VSS:io",
            "LO termination, coupling capacitors and quad base feed")

CELL.add("rppd", "RTP", {"P": "LOP", "M": "VSS"}, w="10u", l="1.66u",
         why="50 ohm (7 + 260 x 1.66/10): half the 100 ohm differential LO termination, centre tap at "
             "VSS holds the pads at 0 V; w 10 um carries the 9 mA pk of 0 dBm with margin")
CELL.add("rppd", "RTN", {"P": "LON", "M": "VSS"}, w="10u", l="1.66u",
         why="50 ohm, the other half of the LO termination")
CELL.add("cap_cmim", "CCP", {"c0": "LOP", "c1": "BP"}, w="25.8u", l="25.8u",
         why="C_c 1.0 pF (1.5 fF/um2): 32 ohm at 4.9 GHz, small against the quad base impedance; "
             "bottom plate on the base side is the smaller parasitic")
CELL.add("cap_cmim", "CCN", {"c0": "LON", "c1": "BN"}, w="25.8u", l="25.8u",
         why="C_c 1.0 pF, the LON side")
CELL.add("rppd", "RBP", {"P": "VBQ", "M": "BP"}, w="1u", l="3.6u",
         why="1 kohm base feed (70 + 260 x 3.6/1.006): 20x the 50 ohm termination half, so it loads the LO "
             "little; 2 uA base current drops 2 mV; with C_c it settles the base DC in ~1 ns")
CELL.add("rppd", "RBN", {"P": "VBQ", "M": "BN"}, w="1u", l="3.6u",
         why="1 kohm base feed, the BN side")
for net, c in (("BP", "5f"), ("BN", "5f")):
    CELL.add("cap_cpara", f"CW_{net}", {"c0": net, "c1": "VSS"}, C=c,
             why=f"estimated wire load of {net} ({c}) from C_c to the quad until the block is drawn")
