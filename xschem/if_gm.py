"""if_gm: the IF transconductor, an emitter-degenerated npn13G2 differential pair (hand-written
description; tools/schgen.py types out if_gm.sch).

Each side is 8 separate npn13G2 (Nx 1), each with its own rsil of 8 x Re (Re = 60 ohm a side),
because the kit draws HBT area mismatch per instance (10 % at any Nx): 8 instances a side cut the
offset current, which the quad switches straight to 4.9 GHz at the output (LO-RF isolation, DR1).
Instances are named Q1..Q16 with odd numbers on the IFP side and even on the IFN side, so the
list alternates sides as the common-centroid layout will. The tail is 30 units of the bias block's
VTAIL reference device (one unit, 100 uA), so 3 mA.
"""
from schgen import Cell

CELL = Cell("if_gm", "IFP:in IFN:in OUTP:out OUTN:out VBIF:in VTAIL:in GND:io",
            "IF transconductor: degenerated npn13G2 pair, 8 instances a side, lv NMOS tail, 100 ohm termination")

for k in range(1, 17):
    side_in, side_out = ("IFP", "OUTP") if k % 2 else ("IFN", "OUTN")
    CELL.add("npn13G2", f"Q{k}", {"C": side_out, "B": side_in, "E": f"E{k}", "S": "GND"}, Nx=1,
             why="Nx 1 at 187.5 uA (1.5 mA / 8): one of 8 separate instances a side, so the "
                 "per-instance area mismatch averages down (DR1); small Cbc on OUTP/OUTN")
    CELL.add("rsil", f"RE{k}", {"P": f"E{k}", "M": "TAIL"}, w="1u", l="68u",
             why="480 ohm = 8 x Re (Re 60 ohm a side): degeneration sets gm ~ 1/(re + RE + Re) and "
                 "IIP3; w 1 um halves the kit's width mismatch against 0.5 um")

CELL.add("sg13_lv_nmos", "MTAIL", {"D": "TAIL", "G": "VTAIL", "S": "GND", "B": "GND"},
         w="10u", l="0.5u", ng=2, m=30,
         why="30 units of the VTAIL reference (w 10u l 0.5u ng 2 at 100 uA): 3 mA tail; Vds >= 0.3 V "
             "from VBIF; its mismatch is common mode, so m=30 is fine")
CELL.add("rppd", "RTP", {"P": "IFP", "M": "VBIF"}, w="10u", l="1.66u",
         why="50 ohm (7 + 260 x 1.66/10): half the 100 ohm differential termination, centre tap "
             "VBIF sets the base common mode; w 10 um for low end-resistance spread")
CELL.add("rppd", "RTN", {"P": "IFN", "M": "VBIF"}, w="10u", l="1.66u",
         why="50 ohm, the other half of the 100 ohm termination")
for net, c in (("OUTP", "10f"), ("OUTN", "10f"), ("TAIL", "15f"), ("IFP", "5f"), ("IFN", "5f")):
    CELL.add("cap_cpara", f"CW_{net}", {"c0": net, "c1": "GND"}, C=c,
             why=f"estimated wire load of {net} ({c}) until the block is drawn")
