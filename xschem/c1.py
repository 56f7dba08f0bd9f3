"""c1: the LC current combiner's series capacitor C_1 (hand-written description; tools/schgen.py types out c1.sch)."""
from schgen import Cell

CELL = Cell("c1", "A:io B:io", "series capacitor C_1 of the LC current combiner")
CELL.add("cap_cmim", "C1", {"c0": "A", "c1": "B"}, w="10.8u", l="10.8u",
         why="176.7 fF: w_R = 1/sqrt(L_S (2 C_1 + C_node)) = 5.21 GHz with L_S 2.3 nH and ~50 fF a node "
             "(4 quad collectors Nx 1, 15 fF wire, EF input, det 50 fF on CN); retune on the extracted typical")
