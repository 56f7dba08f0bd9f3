"""decap: supply decoupling of VCC and DVDD (hand-written description; tools/schgen.py types out decap.sch).

VCC and DVDD each come through a 1.5 nH + 0.15 ohm bond wire and VSS through 0.1 nH, so 1.6 nH in
the loop. VCC: 20 pF of cap_cmim directly (the 5.2 GHz return, |Z| ~1.2 ohm there) and 102 pF
through a 3.3 ohm rppd (Z0 = sqrt(1.6 nH / 120 pF) ~3.7 ohm), which puts the bond-wire resonance
at ~400 MHz with Q ~1.2 (<= 1.8 over cap +-10 % and R +-20 %). DVDD (logic only): 4 pF direct and
24 pF through 6.7 ohm, ~800 MHz, Q ~1.5.
"""
from schgen import Cell

CELL = Cell("decap", "VCC:io DVDD:io VSS:io", "VCC and DVDD decoupling with damped bond-wire resonance")
CELL.add("cap_cmim", "CV_A", {"c0": "VCC", "c1": "VSS"}, w="52u", l="52u", m="5",
         why="20.3 pF undamped: low VCC impedance at 5.2 GHz for the EF collectors and L_S returns")
CELL.add("cap_cmim", "CV_B", {"c0": "VD", "c1": "VSS"}, w="52u", l="52u", m="25",
         why="101.6 pF through RV: sets the bond-wire resonance at ~400 MHz")
CELL.add("rppd", "RV", {"P": "VCC", "M": "VD"}, w="30u", l="0.5u", m="2",
         why="3.33 ohm (2 x 6.67) ~ Z0 of 1.6 nH with 120 pF: Q ~1.2 at 400 MHz, carries no DC")
CELL.add("cap_cmim", "CD_A", {"c0": "DVDD", "c1": "VSS"}, w="52u", l="52u", m="1",
         why="4.1 pF undamped next to the logic for its edges")
CELL.add("cap_cmim", "CD_B", {"c0": "DD", "c1": "VSS"}, w="52u", l="52u", m="6",
         why="24.4 pF through RD: DVDD bond-wire resonance ~800 MHz")
CELL.add("rppd", "RD", {"P": "DVDD", "M": "DD"}, w="30u", l="0.5u", m="1",
         why="6.67 ohm ~ Z0 of 1.6 nH with 28 pF: Q ~1.5, carries no DC")
CELL.add("cap_cpara", "CW_VCC", {"c0": "VCC", "c1": "VSS"}, C="20f", why="VCC ring to the array, ~150 um")
CELL.add("cap_cpara", "CW_DVDD", {"c0": "DVDD", "c1": "VSS"}, C="10f", why="DVDD strap to the array")
