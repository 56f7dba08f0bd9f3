"""c1: the LC current combiner's capacitors (hand-written description; tools/schgen.py types out c1.sch).

C_1 between the combiner nodes CP (A) and CN (B), and a common-mode branch: CA from CP and CB from CN
to a middle node M. For the differential mode M is a virtual ground, so CA and CB in series are part
of C_1 and the tuning is w_R^2 L_S (2 C_1 + C_A + C_node) = 1 (2 C_1 + C_A = 2 x 176.7 fF).
For the common mode CA and CB are in parallel, and M is brought out of the core to a 0.55 nH ind_q10
to VSS: a series trap at 2xLO (9.8 GHz) on CP and CN. The quad puts about 1 mA pk of common-mode
2xLO on the combiner nodes (its emitters follow the rectified LO into the if_gm's collector
capacitance), and the single-ended combiner passes common mode to CN and the follower. The trap
takes the nodes' common-mode impedance at 9.8 GHz from about 50 to about 4 ohm (AC run at tt) and
stays low at 11 GHz, the 2xLO of the test mode's 5.5 GHz LO. Above the trap its inductance meets the
nodes' own capacitance near 29 GHz, so 4xLO and 6xLO rise; lo_in's halved LO swing keeps them down.
"""
from schgen import Cell

CELL = Cell("c1", "A:io B:io M:out",
            "combiner capacitors: series C_1 (CP-CN) and the common-mode branch to the 2xLO trap")
A = CELL.add
A("cap_cmim", "C1A", {"c0": "A", "c1": "B"}, w="4.57u", l="4.57u",
  why="32.1 fF, half of C_1 = 64.2 fF: retuned on the extracted typical, where the drawn core's wiring "
      "put the differential peak at 5.075 GHz with 76.6 fF; now 2 C_1 + C_A + C_node tunes w_R to 5.2 GHz with L_S 2.3 nH")
A("cap_cmim", "C1B", {"c0": "B", "c1": "A"}, w="4.57u", l="4.57u",
  why="the other half, turned over: one plate of each half on A and on B, so both nodes see the same "
      "bottom-plate coupling to M (one MIM put 0.4 fF more on CN than CP)")
A("cap_cmim", "CA", {"c0": "A", "c1": "M"}, w="11.49u", l="11.49u",
  why="200 fF, CP to M: with CB, 400 fF of common-mode capacitance that the 0.55 nH trap inductor tunes to 9.8 GHz")
A("cap_cmim", "CB", {"c0": "B", "c1": "M"}, w="11.49u", l="11.49u",
  why="200 fF, CN to M, as CA: M stays the differential mode's virtual ground")
