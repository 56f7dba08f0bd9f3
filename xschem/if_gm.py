"""if_gm: the IF transconductor, an emitter-degenerated npn13G2 differential pair (hand-written
description; tools/schgen.py types out if_gm.sch).

Each side is N = 24 separate npn13G2 (Nx 1), each with its own rsil of N x Re (Re = 60 ohm a
side), because the kit draws HBT area mismatch per instance (10 % at any Nx): the input offset is
0.1 Vt sqrt(2/N), whatever the degeneration, and the quad switches the offset current straight to
4.9 GHz at the output (LO-RF isolation, DR1). 8 a side measured 19.5 uA rms offset and a worst of
24 seeds of 28.9 dB; 24 a side is the 10 log(3) = 4.8 dB that lifts it over 33 dB.
Instances are named Q1..Q48 with odd numbers on the IFP side and even on the IFN side, so the
list alternates sides as the common-centroid layout will. The tail is 30 units of the bias block's
VTAIL reference device (one unit, 100 uA), so 3 mA.
"""
from schgen import Cell

CELL = Cell("if_gm", "IFP:in IFN:in OUTP:out OUTN:out VBIF:in VTAIL:in VSS:io",
            "IF transconductor: degenerated npn13G2 pair, 24 instances a side, lv NMOS tail, 100 ohm termination")

N = 24  # instances a side
for k in range(1, 2 * N + 1):
    side_in, side_out = ("IFP", "OUTP") if k % 2 else ("IFN", "OUTN")
    CELL.add("npn13G2", f"Q{k}", {"C": side_out, "B": side_in, "E": f"E{k}", "S": "VSS"}, Nx=1,
             why="Nx 1 at 62.5 uA (1.5 mA / 24): one of 24 separate instances a side, so the "
                 "per-instance area mismatch averages down (DR1); Nx 1 keeps Cbc and Ccs on OUTP/OUTN small")
    CELL.add("rsil", f"RE{k}", {"P": f"E{k}", "M": "TAIL"}, w="0.5u", l="104u",
             why="1445 ohm (18 + 7 x 104/0.51) = 24 x Re (Re 60 ohm a side): degeneration sets gm ~ "
                 "1/(re + RE + Re) and IIP3; w 0.5 um keeps the 48 resistors short (rsil mismatch measured negligible)")

CELL.add("sg13_lv_nmos", "MTAIL", {"D": "TAIL", "G": "VTAIL", "S": "VSS", "B": "VSS"},
         w="10u", l="0.5u", ng=2, m=30,
         why="30 units of the VTAIL reference (w 10u l 0.5u ng 2 at 100 uA): 3 mA tail; Vds >= 0.3 V "
             "from VBIF; its mismatch is common mode, so m=30 is fine")
CELL.add("rppd", "RTP", {"P": "IFP", "M": "VBIF"}, w="10u", l="1.66u",
         why="50 ohm (7 + 260 x 1.66/10): half the 100 ohm differential termination, centre tap "
             "VBIF sets the base common mode; w 10 um for low end-resistance spread")
CELL.add("rppd", "RTN", {"P": "IFN", "M": "VBIF"}, w="10u", l="1.66u",
         why="50 ohm, the other half of the 100 ohm termination")
