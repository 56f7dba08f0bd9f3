* tabard_upmix_se: the macro with a single-ended LO through the on-chip lumped balun lo_balun
* (hand-written top level). 300 MHz IF x 4.9 GHz LO -> 5.2 GHz RF into 50 ohm.
*
* Pins as tabard_upmix's, except the LO:
*       LO           LO input, 50 ohm single-ended, pad at 0 V DC
*       LO_GND       the LO's own ground, through its own bonds, not joined to VSS on the die: the
*                    balun's shunt arms return the LO's current here
.include upmix_core.spice
.include ind_q10.spice
.include ../build/logic/tm_ctrl.spice
.subckt tabard_upmix_se VCC VSS DVDD IFP IFN LO LO_GND RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL
* LO balun: a third-order lattice from the single-ended LO onto lo_in's two pads, its capacitors in
* lo_balun. Low-pass tee L1, C1, L3 to LOP; high-pass tee C2, L2, C3 to LON; C1 and L2 return the
* LO's current to LO_GND. Inductor values fitted with ind_q10's loss at the three capacitance corners
* (xschem/lo_balun.sch and the design notes).
Xbal LO BA BB LO_GND LOP LON VSS lo_balun
* L1 2.26 nH: the low-pass tee's input arm, near sqrt(50 x 100) / w at 4.9 GHz
Xlb1 LO BA ind_q10 lval=2.26n
* L3 1.01 nH: the low-pass tee's output arm; with L1 and C1 it holds the balance at both capacitance corners
Xlb3 BA LOP ind_q10 lval=1.01n
* L2 2.30 nH: the high-pass tee's shunt arm, returning its share of the LO's current to LO_GND
Xlb2 BB LO_GND ind_q10 lval=2.30n
* Signal path, bias, test detector, test-mode logic and decoupling as in tabard_upmix; the instance
* names are the same, so that probes and the model's decks reach the same nodes in both macros.
Xcore IFP IFN LOP LON RFOUT CN VBIF VTAIL VBQ VSINK VCC VSS upmix_core
Xbias IREF VCC VSS VTAIL VBIF VBQ VSINK VCAS VDB IREP bias
Xdet CN VCC VSS VCAS VDB VSINK DBIAS_H SEL_REF_H SEL_ZERO_H FO det
Xtsw FO IREP DBIAS_H REP_ON_H TEST VCC VSS test_sw
Xlogic RST_N TEST_EN TEST_SEL TEST_CAL dbias sel_ref sel_zero rep_on DVDD VSS tm_ctrl
Xls_dbias dbias DBIAS_H DVDD VCC VSS lvl_shift
Xls_ref sel_ref SEL_REF_H DVDD VCC VSS lvl_shift
Xls_zero sel_zero SEL_ZERO_H DVDD VCC VSS lvl_shift
Xls_rep rep_on REP_ON_H DVDD VCC VSS lvl_shift
Xdecap VCC DVDD VSS decap
.ends tabard_upmix_se
