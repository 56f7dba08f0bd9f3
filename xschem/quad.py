"""quad: the npn13G2 Gilbert switching quad (hand-written description; tools/schgen.py types
out quad.sch).

Four switching devices, each 2 separate npn13G2 instances of Nx 1 (the kit draws area mismatch
per instance, so instances, not Nx or m): EP feeds BP->CP and BN->CN, EN feeds BN->CP and BP->CN.
Names are QA (EP, BP->CP), QB (EP, BN->CN), QC (EN, BN->CP), QD (EN, BP->CN), suffix 1 and 2 for
the two instances, listed in the order A1 B1 C1 D1 D2 C2 B2 A2 of the common-centroid layout.
"""
from schgen import Cell

CELL = Cell("quad", "EP:io EN:io BP:in BN:in CP:out CN:out VSS:io",
            "npn13G2 Gilbert switching quad, 2 instances a device")

DEVICES = {"A": ("EP", "BP", "CP"), "B": ("EP", "BN", "CN"), "C": ("EN", "BN", "CP"), "D": ("EN", "BP", "CN")}
for name in ("A1", "B1", "C1", "D1", "D2", "C2", "B2", "A2"):
    e, b, c = DEVICES[name[0]]
    CELL.add("npn13G2", f"Q{name}", {"C": c, "B": b, "E": e, "S": "VSS"}, Nx=1,
             why="Nx 1 at 0.75 mA when on (1.5 mA a pair over 2 instances), near this device's peak fT; "
                 "2 instances a device average the per-instance mismatch; Nx 1 keeps Cbc and Ccs on CP/CN small")
