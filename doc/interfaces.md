# Block interfaces

The ground of every block and of the macro is VSS (the architecture's GND pin): ngspice takes a
node named gnd for node 0 everywhere, subcircuit ports too, so a ground named GND would short the
ground bond wire out of every bench.

The port order of each block, as its schematic (`xschem/NAME.sch`) or hand-written level
(`spice/NAME.spice`) defines it, and what the levels above expect of each port. Figures here are
design targets of the first cut, not results; results stand in the README with the run that made
them.

| cell | ports, in order | notes |
|---|---|---|
| if_gm | IFP IFN OUTP OUTN VBIF VTAIL VSS | inside gm_core; IFP's devices drive OUTP; 24 npn13G2 a side (Design review of the plan, DR1). 2 x 50 ohm rppd termination IFP-VBIF-IFN. Tail: 30 units of the VTAIL unit device |
| quad | EP EN BP BN CP CN VSS | inside gm_core; EP feeds BP->CP and BN->CN; EN feeds BN->CP and BP->CN |
| lo_in | LOP LON BP BN VBQ VSS | 100 ohm rppd across LOP-LON, centre-tapped to VSS (pads at 0 V DC), each half two 25 ohm in series; cap_cmim from the taps (half the LO swing) to BP and BN; rppd feeds VBQ->BP, VBQ->BN |
| c1 | A B M | inside gm_core; C_1 between the combiner nodes CP (A) and CN (B), as two halves turned opposite ways, and CA, CB from A and B to the common-mode node M |
| gm_core | IFP IFN BP BN CP CN CM VBIF VTAIL VSS | the drawn core (`layout/gm_core.tcl`, hand-drawn `xschem/gm_core.sch`): if_gm, quad and c1; EP and EN labelled inside; CP, CN and CM leave at its top edge to the inductors |
| ind_q10 | P M | a lumped inductor with R_S = w L / 10 at 5.2 GHz (`spice/ind_q10.spice`): L_S (2.3 nH) CP->VCC and CN->VCC; the 2xLO trap (0.55 nH) CM->VSS; the balun's L1, L3 and L2 in tabard_upmix_se |
| lo_balun | LO A1 B1 LO_GND OUTP OUTN VSS | the single-ended macro's balun capacitors (hand-drawn `xschem/lo_balun.sch`): C1 A1->LO_GND, C2 LO->B1, C3 B1->OUTN, and wire loads to VSS; tabard_upmix_se places its inductors L1 LO->A1, L3 A1->OUTP (LOP), L2 B1->LO_GND |
| ef_buf | IN OUT VSINK VCC VSS | IN is the combiner output CN; OUT is the RF pad, behind a 27 ohm back-termination from the emitters; sink of 80 units of the VSINK unit device |
| decap | VCC DVDD VSS | |
| bias | IREF VCC VSS VTAIL VBIF VBQ VSINK VCAS VDB IREP | VCAS: the detector's always-on cascode bias; VDB: the detector's base bias; IREP: the 1:10 tail replica current |
| det | IN VCC VSS VCAS VDB VSINK DBIAS SEL_REF SEL_ZERO FO | IN is the combiner output CN, AC-coupled (50 fF); FO the follower's output; DBIAS, SEL_REF, SEL_ZERO in the VCC domain |
| test_sw | FO IREP DBIAS REP_ON TEST VCC VSS | break-before-make between the follower and the replica |
| lvl_shift | A Y DVDD VCC VSS | 1.2 V logic in, VCC logic out; Y low when DVDD is absent; four instances (DBIAS, SEL_REF, SEL_ZERO, REP_ON), where the architecture planned two |
| tm_ctrl | RST_N TEST_EN TEST_SEL TEST_CAL DBIAS SEL_REF SEL_ZERO REP_ON VDD VSS | gate netlist on DVDD |
| tabard_upmix | VCC VSS DVDD IFP IFN LOP LON RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL | the differential-LO macro (`spice/tabard_upmix.spice`) |
| tabard_upmix_se | VCC VSS DVDD IFP IFN LO LO_GND RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL | the single-ended-LO macro (`spice/tabard_upmix_se.spice`): lo_balun and its inductors in front of the same blocks, with the same instance names |

## The single-ended LO's ground
LO_GND is the LO's own ground. It leaves the die through its own two downbonds (0.2 nH together in
the benches) and is not joined to VSS on the die. The balun's two shunt arms (C1 and L2) return the
LO's whole current there. The LO pad's ESD and the shield under the pad return to LO_GND too, so that
the pad's 146 fF carries no LO into VSS, and LO_GND's two pads stand on either side of LO. lo_in's
termination taps stay on VSS in both macros. In balance they carry no current, and on LO_GND they
would put LO_GND's bounce (about 40 mV pk at 4.9 GHz) on the quad's bases as common mode (design
notes).

## Bias references
- VTAIL: the gate of a diode-connected unit `sg13_lv_nmos w=10u l=0.5u ng=2` carrying 100 uA in the
  bias block; if_gm's tail is 30 such units (3 mA).
- VSINK: the gate of a diode-connected unit `sg13_hv_nmos w=10u l=1u ng=2` carrying 100 uA in the
  bias block; ef_buf's sink is 80 such units (8 mA).
- VBIF: the if_gm base common mode, tracking Vbe + Re drop + tail Vds (tail Vds >= 0.3 V).
- VBQ: the quad base bias, VCC - K + Vbe, K = K0 + 0.5 (VCC - 2.5 V), K0 ~1.11 V, from resistor
  ratios (Design review of the plan, DR9); it must fall, not rise, while IREF is absent.

## Test mode (tm_ctrl outputs, each through a lvl_shift into the VCC domain)
| RST_N | TEST_EN | TEST_SEL | TEST_CAL | on TEST | DBIAS | SEL_REF | SEL_ZERO | REP_ON |
|---|---|---|---|---|---|---|---|---|
| 0 | x | x | x | high impedance | 0 | 0 | 0 | 0 |
| 1 | 0 | x | x | high impedance | 0 | 0 | 0 | 0 |
| 1 | 1 | 0 | 0 | detector output, through the follower | 1 | 0 | 0 | 0 |
| 1 | 1 | 0 | 1 | reference branch, through the same follower | 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 | the follower with its input on the top of the load (its offset) | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 0 | tail replica current | 0 | 0 | 0 | 1 |

TEST_CAL is a pin added to the architecture's three: without it no pin state puts the reference
branch or the follower's offset on TEST, so a tester could not run the test-mode procedure (second
review of the plan, case 1). The estimate divides by the detector's own IF-off drop (offset minus
IF-off reading); the reference branch's reading stays as a bias screen, since its devices' mismatch
against the detector's moved the estimate by up to 2.4 dB on fixed-seed samples (design review R3,
doc/mismatch.md).
