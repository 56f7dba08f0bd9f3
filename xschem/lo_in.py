"""lo_in: the LO input, 100 ohm termination, AC coupling and the quad base feed (hand-written
description; tools/schgen.py types out lo_in.sch).

The LO pads sit at 0 V DC on the centre-tapped termination. Each 50 ohm half is two 25 ohm rppd
in series, and C_c couples the tap between them (LTP, LTN) to the quad bases, which the base-feed
resistors hold at VBQ (VCC - K + Vbe, from the bias block). The tap halves the LO at the bases
(0.21 -> 0.105 V pk a side): the quad's common emitters follow the rectified LO, and their 2xLO
swing into the if_gm's collector capacitance is the common-mode 2xLO current on CP and CN
(design review R1). Half the swing takes 2xLO at RFOUT down by 6.7 dB and 4xLO by 12 dB for
0.4 dB of gain. The 12.5 ohm source of the tap keeps the base drive independent of the quad's
input capacitance at every corner.
"""
from schgen import Cell

CELL = Cell("lo_in", "LOP:in LON:in BP:out BN:out VBQ:in VSS:io",
            "LO termination, coupling capacitors and quad base feed")

CELL.add("rppd", "RTP1", {"P": "LOP", "M": "LTP"}, w="10u", l="0.69u",
         why="25 ohm (7 + 260 x 0.69/10): upper half of the LOP termination half; with RTP2 the pad "
             "sees 50 ohm and the tap LTP half its swing; w 10 um carries the 9 mA pk of 0 dBm with margin")
CELL.add("rppd", "RTP2", {"P": "LTP", "M": "VSS"}, w="10u", l="0.69u",
         why="25 ohm, lower half: centre tap at VSS holds the pads at 0 V")
CELL.add("rppd", "RTN1", {"P": "LON", "M": "LTN"}, w="10u", l="0.69u",
         why="25 ohm, the LON side as RTP1")
CELL.add("rppd", "RTN2", {"P": "LTN", "M": "VSS"}, w="10u", l="0.69u",
         why="25 ohm, the LON side as RTP2")
CELL.add("cap_cmim", "CCP", {"c0": "LTP", "c1": "BP"}, w="25.8u", l="25.8u",
         why="C_c 1.0 pF (1.5 fF/um2): 32 ohm at 4.9 GHz, small against the quad base impedance; "
             "bottom plate on the base side is the smaller parasitic")
CELL.add("cap_cmim", "CCN", {"c0": "LTN", "c1": "BN"}, w="25.8u", l="25.8u",
         why="C_c 1.0 pF, the LON side")
CELL.add("rppd", "RBP", {"P": "VBQ", "M": "BP"}, w="1u", l="3.6u",
         why="1 kohm base feed (70 + 260 x 3.6/1.006): 20x the 50 ohm termination half, so it loads the LO "
             "little; 2 uA base current drops 2 mV; with C_c it settles the base DC in ~1 ns")
CELL.add("rppd", "RBN", {"P": "VBQ", "M": "BN"}, w="1u", l="3.6u",
         why="1 kohm base feed, the BN side")
for net, c in (("BP", "5f"), ("BN", "5f")):
    CELL.add("cap_cpara", f"CW_{net}", {"c0": net, "c1": "VSS"}, C=c,
             why=f"estimated wire load of {net} ({c}) from C_c to the quad until the block is drawn")
