"""bias: the mirror tree fed by IREF (hand-written description; tools/schgen.py types out bias.sch).

IREF (100 uA, sourced by the bench) sets the VTAIL unit directly. A cascoded sg13_hv PMOS mirror,
pulled by one VTAIL unit, sources VSINK's unit current, the VBIF replica stack and IDET. VBIF is a
replica of one if_gm device (npn13G2 + rsil + two tail units as its bottom): VBIF = Vbe + Re drop +
VTAIL - 30 mV (the replica's rsil is cut by that drop), so the tail's Vds is its own Vgs less 30 mV,
given to the if_gm's Vce at 2.35 V, -40 C (design review DR9). VBQ comes from a resistor/diode chain on VCC,
VBQ = 0.5 VCC + 0.14 V + Vbe(quad, 0.375 mA) from resistor ratios. VCAS and VDB come from one
always-on VCC branch (rppd, sg13_hv diode, npn13G2 diode): the detector's cascode gate and base
bias need no IREF.
Start-up safety (second review, case 2: VCC up before IREF, IREF late or lost). With no core
current the quad emitters float up to VBQ and the if_gm spans them to ~0 V (1.86 V seen), so:
- keep-alive: while IREF is absent a detector (IOK: MPK's 1/10 mirror copy against MNK's few uA
  from VCAS) switches ~10 uA from VCC through RKA into VTAIL: the core runs at ~0.3 mA, the VBIF
  stack at ~20 uA. With IREF present IOK is high and the keep-alive is off, so IREF alone sets
  every current (VTAIL, VSINK, IREP, VBIF, VBQ unchanged).
- VBIF charger: EN is high while the VBIF stack carries less than about half its current (VCC
  ramping, IREF just arrived, VBIF charging the bench's two 100 pF IF DC blocks); MSU, a follower
  from EN, then drives VBIF with up to ~20 mA, and turns off as the stack takes over. CEK lifts EN
  with VCC, so the charger already runs during a 10 ns ramp.
- VBQ coupling: CQ1 ties VBQ to VCC alone, so a fast VCC step moves VBQ by ~0.9 of it and the
  quad's bases follow the collectors up. The window is narrow while the IF pads charge: the quad
  needs its emitters above VCC - 1.5 V, the if_gm needs them less than 1.5 V above its own.
- VBQ hold: while EN is high a switched sink holds VBQ ~0.15 V low, so the quad spans <= ~1.3 V
  as the tail jumps to 3 mA before VBIF is up. Holding VBQ at VSS instead starves VBIF.
IREP is a 1:10 replica of the if_gm tail (3 VTAIL units), an open drain for test_sw.
"""
from schgen import Cell


def rppd_l(r, w):
    """Length (um) of an rppd of w (um) for r ohm, from the kit symbol's value expression (b=0)."""
    return f"{(r - 70e-6 / (w * 1e-6)) * (w * 1e-6 + 6e-9) / 260 * 1e6:.3f}u"


def rsil_l(r, w):
    return f"{(r - 9e-6 / (w * 1e-6)) * (w * 1e-6 + 1e-8) / 7 * 1e6:.3f}u"


CELL = Cell("bias", "IREF:in VCC:io VSS:io VTAIL:out VBIF:out VBQ:out VSINK:out VCAS:out VDB:out IREP:out",
            "mirror tree from IREF: VTAIL, VBIF, VBQ (gated on IREF), VSINK, VCAS and VDB (always on), IREP")
A = CELL.add
NU = dict(w="10u", l="0.5u", ng="2")      # the VTAIL unit (interfaces.md)
PU = dict(w="40u", l="1u", ng="8")        # PMOS mirror unit, 100 uA

# --- IREF and the VTAIL unit
A("rppd", "RIN", {"P": "IREF", "M": "VTAIL"}, w="1u", l=rppd_l(1000, 1),
  why="1 kohm: makes IREF a pin apart from VTAIL; with CVT a 2 ns filter of the pad")
A("sg13_lv_nmos", "MT0", {"D": "VTAIL", "G": "VTAIL", "S": "VSS", "B": "VSS"}, **NU,
  why="the VTAIL unit, diode at IREF = 100 uA; if_gm's tail is 30 of these")
A("sg13_hv_pmos", "MSW", {"D": "NKA", "G": "IOK", "S": "VCC", "B": "VCC"}, w="1u", l="0.45u", ng="1",
  why="keep-alive switch: on (IOK low) only while IREF is absent, so IREF alone sets every current when present")
A("rppd", "RKA", {"P": "NKA", "M": "VTAIL"}, w="0.5u", l=rppd_l(220000, 0.5),
  why="220 k: keep-alive ~10 uA into VTAIL while IREF is absent or lost: the tail still carries ~0.3 mA, "
      "the mirror tree 10 % of its currents (VBIF stack 20 uA), and every core HBT conducts")
A("sg13_hv_pmos", "MPK", {"D": "PS5", "G": "PA", "S": "VCC", "B": "VCC"}, w="4u", l="1u", ng="1",
  why="IREF detector pull-up: 10 uA (1/10 unit) into IOK with IREF present, 1 uA on the keep-alive alone")
A("sg13_hv_pmos", "MPKC", {"D": "IOK", "G": "PB", "S": "PS5", "B": "VCC"}, w="4u", l="1u", ng="1",
  why="cascode of MPK")
A("sg13_hv_nmos", "MNK", {"D": "IOK", "G": "VCAS", "S": "VSS", "B": "VSS"}, w="0.5u", l="10u", ng="1",
  why="IREF detector pull-down, always on from VCAS: 3-4.7 uA, between MPK's 10 uA (IREF present) and 1 uA "
      "(keep-alive alone), so IOK is high only with IREF")
A("cap_cpara", "CPIOK", {"c0": "IOK", "c1": "VSS"}, C="5f", why="wire load of IOK")
A("cap_cmim", "CVT", {"c0": "VTAIL", "c1": "VSS"}, w="36u", l="36u",
  why="2 pF: holds VTAIL against the tail's gate kick; 1/gm 2 kohm gives 4 ns")
A("sg13_lv_nmos", "MR1", {"D": "NRP", "G": "VTAIL", "S": "VSS", "B": "VSS"}, **NU,
  why="IREP 1 of 3 units: 1:10 replica of the 30-unit tail, separate instances as in the tail")
A("sg13_lv_nmos", "MR2", {"D": "NRP", "G": "VTAIL", "S": "VSS", "B": "VSS"}, **NU, why="IREP 2 of 3 units")
A("sg13_lv_nmos", "MR3", {"D": "NRP", "G": "VTAIL", "S": "VSS", "B": "VSS"}, **NU, why="IREP 3 of 3 units")

A("sg13_hv_nmos", "MRC", {"D": "IREP", "G": "VCAS", "S": "NRP", "B": "VSS"}, w="12u", l="1u", ng="3",
  why="IREP cascode (3 x MT1C): replica Vds ~ VTAIL as the tail's, and the lv replica kept off the TEST pin's volts")

# --- cascoded PMOS mirror (sg13_hv: its devices span the supply)
A("sg13_lv_nmos", "MT1", {"D": "NR1", "G": "VTAIL", "S": "VSS", "B": "VSS"}, **NU,
  why="one VTAIL unit pulls the PMOS reference: 100 uA")
A("sg13_hv_nmos", "MT1C", {"D": "PB", "G": "VCAS", "S": "NR1", "B": "VSS"}, w="4u", l="1u", ng="1",
  why="cascode, narrow: Vgs ~1.4 V at 100 uA puts MT1 at Vds ~ VTAIL (as the tail), lv device safe at any VCC")
A("sg13_hv_pmos", "MP0", {"D": "PS0", "G": "PA", "S": "VCC", "B": "VCC"}, **PU,
  why="mirror reference, 100 uA; wide so Vsg - |Vt| is small and VBIF keeps headroom at 2.35 V")
A("sg13_hv_pmos", "MP0C", {"D": "PA", "G": "PB", "S": "PS0", "B": "VCC"}, **PU,
  why="reference cascode, same size as MP0")
A("rppd", "RC", {"P": "PA", "M": "PB"}, w="1u", l=rppd_l(3000, 1),
  why="3 kohm x 100 uA = 0.3 V: cascode gates below the mirror gates, mirror Vsd ~0.3 V (wide swing)")
A("sg13_hv_pmos", "MPS", {"D": "PS1", "G": "PA", "S": "VCC", "B": "VCC"}, **PU, why="VSINK unit current, 100 uA")
A("sg13_hv_pmos", "MPSC", {"D": "VSINK", "G": "PB", "S": "PS1", "B": "VCC"}, **PU, why="cascode of MPS")
A("sg13_hv_nmos", "MNS", {"D": "VSINK", "G": "VSINK", "S": "VSS", "B": "VSS"}, w="10u", l="1u", ng="2",
  why="the VSINK unit, diode at 100 uA; ef_buf's sink is 80 of these")
A("cap_cmim", "CVS", {"c0": "VSINK", "c1": "VSS"}, w="26u", l="26u", why="1 pF on VSINK against the sink's gate kick")
A("sg13_hv_pmos", "MPB", {"D": "PS2", "G": "PA", "S": "VCC", "B": "VCC"}, w="80u", l="1u", ng="16",
  why="VBIF stack current 200 uA (2 units), ~ one if_gm device's 187.5 uA")
A("sg13_hv_pmos", "MPBC", {"D": "VBIF", "G": "PB", "S": "PS2", "B": "VCC"}, w="80u", l="1u", ng="16",
  why="cascode of MPB")
A("sg13_hv_pmos", "MPD", {"D": "PS3", "G": "PA", "S": "VCC", "B": "VCC"}, w="4u", l="1u", ng="1",
  why="IDET 10 uA (1/10 unit) into VDB: the IREF-set part of the detector current, on top of the keep-alive")
A("sg13_hv_pmos", "MPDC", {"D": "VDB", "G": "PB", "S": "PS3", "B": "VCC"}, w="4u", l="1u", ng="1",
  why="cascode of MPD")
A("sg13_hv_pmos", "MPU", {"D": "PS4", "G": "PA", "S": "VCC", "B": "VCC"}, w="4u", l="1u", ng="1",
  why="10 uA pull-up of the VBQ enable node EN, the threshold of the IREF/VBIF check")
A("sg13_hv_pmos", "MPUC", {"D": "EN", "G": "PB", "S": "PS4", "B": "VCC"}, w="4u", l="1u", ng="1",
  why="cascode of MPU")

# --- VBIF: replica of one if_gm device
A("npn13G2", "QB", {"C": "VBIF", "B": "VBIF", "E": "QBE", "S": "VSS"}, Nx="1",
  why="if_gm device replica (Nx 1) at 200 uA: Vbe within 2 mV of if_gm's 187.5 uA")
A("rsil", "RB", {"P": "QBE", "M": "VBT"}, w="1u", l=rsil_l(300, 1),
  why="300 ohm x 200 uA = 60 mV, 30 mV below if_gm's 480 ohm x 187.5 uA Re drop: the if_gm tail's Vds "
      "is VTAIL - 30 mV (0.50 V at slow_cold, >= 0.3 V) and its Vce 30 mV more (0.73 -> 0.76 V at 2.35 V, -40 C, "
      "res_wcs; budget 0.75 V, design review DR9)")
A("sg13_lv_nmos", "MNB1", {"D": "VBT", "G": "VBT", "S": "VSS", "B": "VSS"}, **NU,
  why="tail replica 1 of 2 at 100 uA: the if_gm tail Vds becomes VTAIL (0.35-0.49 V >= 0.3 V)")
A("sg13_lv_nmos", "MNB2", {"D": "VBT", "G": "VBT", "S": "VSS", "B": "VSS"}, **NU, why="tail replica 2 of 2")
A("cap_cmim", "CVB", {"c0": "VBIF", "c1": "VSS"}, w="26u", l="26u", why="1 pF local decoupling of VBIF")

# --- EN: high until the VBIF stack carries > ~50 % (IREF present, VBIF charged); it drives the VBIF
#     charger MSU and the VBQ hold MNH
A("sg13_lv_nmos", "MNE", {"D": "NE1", "G": "VBT", "S": "VSS", "B": "VSS"}, w="2u", l="0.5u", ng="1",
  why="senses the VBIF stack: 1/5 unit, 20 uA at full stack current against MPU's 10 uA")
A("sg13_hv_nmos", "MNEC", {"D": "EN", "G": "VCAS", "S": "NE1", "B": "VSS"}, w="4u", l="0.45u", ng="1",
  why="cascode: EN swings to VCC, MNE is an lv device")
A("sg13_hv_pmos", "MPW", {"D": "EN", "G": "VSS", "S": "VCC", "B": "VCC"}, w="0.3u", l="20u", ng="1",
  why="always-on weak pull-up (~1 uA): EN follows VCC up and the charger runs while the stack is empty; "
      "on the keep-alive alone MNE (stack ~20 uA) wins, so EN is low and VBQ free while IREF is absent")
A("sg13_hv_nmos", "MNH", {"D": "VBQ", "G": "EN", "S": "NH", "B": "VSS"}, w="2u", l="0.45u", ng="1",
  why="hold switch: while EN is high (VCC ramping, or IREF present and VBIF not yet up) it sinks ~60-80 uA from VBQ")
A("rppd", "RH", {"P": "NH", "M": "VSS"}, w="0.5u", l=rppd_l(25000, 0.5),
  why="25 k: hold current (VCC - Vgs)/RH x VBQ's 1.8 k source = -0.15 V, quad emitters near VCC/2: "
      "if_gm and quad each <= ~1.35 V while the tail pulls before VBIF is up; 8 k held VBQ too low while EN "
      "stays up after IREF arrives (quad 1.45 V as the LO starts, 10 ns ramp, tt)")
A("sg13_hv_nmos", "MSU", {"D": "VCC", "G": "EN", "S": "VBIF", "B": "VSS"}, w="1000u", l="0.45u", ng="50",
  why="VBIF start-up charger, a follower from EN, on while the stack carries < ~50 %: ~20 mA at Vgs ~1.2 V into "
      "the bench's two 100 pF IF DC blocks, so the IF pads reach ~0.8 V by the top of a 10 ns VCC ramp and the "
      "if_gm emitters follow before the quad's emitters rise (200u left the pads at 0.7 V and the if_gm at 1.6 V, "
      "fast_hot; 600u gives 0.02 V more); EN low (VBIF up) holds it off")
A("cap_cmim", "CEK", {"c0": "EN", "c1": "VCC"}, w="82u", l="82u",
  why="10 pF kick: EN rises with VCC against MSU's ~1.5 pF gate, so the charger runs during a fast ramp "
      "(6 pF gave the if_gm 0.02-0.05 V more, 3 pF 0.1 V more; MPW's 1 uA alone took 50 ns)")
A("cap_cpara", "CPEN", {"c0": "EN", "c1": "VSS"}, C="5f", why="wire load of EN")

# --- VBQ chain: VBQ = 0.5 VCC + 0.14 V + Vbe(quad) from ratios (fitted at tt over 2.35-2.65 V)
A("rppd", "R1", {"P": "VCC", "M": "VBQ"}, w="1u", l=rppd_l(7089, 1),
  why="7.09 k top of the chain; R1/(R1 + R2||R3) = 0.788 sets the Vbe weight 2 x 0.788 (fit at tt, 3.5 uA base load)")
A("npn13G2", "Q1", {"C": "VBQ", "B": "VBQ", "E": "QM", "S": "VSS"}, Nx="1",
  why="chain diode 1 of 2 (Vbe term of K; tracks the quad's Vbe in temperature)")
A("npn13G2", "Q2", {"C": "QM", "B": "QM", "E": "QK", "S": "VSS"}, Nx="1", why="chain diode 2 of 2")
A("rppd", "R2", {"P": "QK", "M": "VSS"}, w="1u", l=rppd_l(2559, 1),
  why="2.56 k: with R3 the bottom divider, R2/(R2+R3) = 0.253 sets the 0.5 VCC slope")
A("rppd", "R3", {"P": "VCC", "M": "QK"}, w="1u", l=rppd_l(7542, 1), why="7.54 k: see R2")
A("cap_cmim", "CQ1", {"c0": "VBQ", "c1": "VCC"}, w="100u", l="100u",
  why="15 pF to VCC and none to VSS: a fast VCC step moves VBQ by ~0.88 of it against lo_in's two 1 pF C_c, "
      "so the quad's bases reach ~2.1 V at the top of a 10 ns ramp (1 pF + 1 pF to VSS gave a quarter, "
      "quad 2.6 V at slow_cold; 12 pF with 1 pF to VSS left 1.56 V)")

# --- VCAS and VDB: always on, no IREF needed
A("rppd", "RCAS", {"P": "VCC", "M": "VCAS"}, w="0.5u", l=rppd_l(40000, 0.5),
  why="40 k: ~20 uA always-on keep-alive, and VCAS settles in ~10 ns; VCAS = Vgs + Vbe is referenced to VSS")
A("sg13_hv_nmos", "MNC0", {"D": "VCAS", "G": "VCAS", "S": "VDB", "B": "VSS"}, w="4u", l="1u", ng="1",
  why="cascode-gate diode at 20 uA; the detector cascodes (6u at 30 uA) sit at the same density")
A("npn13G2", "QC", {"C": "VDB", "B": "VDB", "E": "VSS", "S": "VSS"}, Nx="1",
  why="detector mirror reference: always-on ~20 uA + IDET 10 uA; its Vbe also puts the det collectors at ~Vbe")
A("cap_cmim", "CVD", {"c0": "VDB", "c1": "VSS"}, w="26u", l="26u",
  why="1 pF: VDB an RF ground for the detector base feeds")

# --- estimated wire loads
for net, c in [("VTAIL", "20f"), ("VBIF", "15f"), ("VBQ", "15f"), ("VSINK", "20f"), ("VCAS", "10f"),
               ("VDB", "10f"), ("PA", "10f"), ("PB", "10f"), ("IREP", "10f")]:
    A("cap_cpara", f"CP_{net}", {"c0": net, "c1": "VSS"}, C=c, why=f"estimated wire load of {net}")
