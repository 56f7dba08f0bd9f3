"""c1: the LC current combiner's series capacitor C_1 (hand-written description; tools/schgen.py types out c1.sch)."""
from schgen import Cell

CELL = Cell("c1", "A:io B:io", "series capacitor C_1 of the LC current combiner")
CELL.add("cap_cmim", "C1", {"c0": "A", "c1": "B"}, w="10u", l="10u",
         why="first cut, retuned later: w_R = 1/sqrt(2 L_S C_1) with node parasitics")
