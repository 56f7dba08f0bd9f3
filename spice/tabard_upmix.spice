* tabard_upmix: the macro (hand-written top level). 300 MHz IF x 4.9 GHz LO -> 5.2 GHz RF into 50 ohm.
*
* Pins: VCC VSS      2.35-2.65 V analog supply, and ground (the architecture's GND pin: no node is
*                    named gnd, since ngspice takes that name for node 0, subcircuit ports too)
*       DVDD         1.08-1.32 V logic supply (may be absent while VCC is up: test stays off)
*       IFP IFN      IF input, 100 ohm differential (on-chip termination, common mode VBIF)
*       LOP LON      LO input, 100 ohm differential, pads at 0 V DC
*       RFOUT        RF output into 50 ohm through an external DC block
*       IREF         100 uA reference current into the chip
*       TEST         analog test pin: off, a detector reading (voltage) or the tail replica (current)
*       RST_N TEST_EN TEST_SEL TEST_CAL   1.2 V CMOS test-mode controls (doc/interfaces.md)
.include upmix_core.spice
.include ind_q10.spice
.include ../build/logic/tm_ctrl.spice
.subckt tabard_upmix VCC VSS DVDD IFP IFN LOP LON RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL
* Signal path: if_gm, lo_in, quad, the LC current combiner, ef_buf.
Xcore IFP IFN LOP LON RFOUT CN VBIF VTAIL VBQ VSINK VCC VSS upmix_core
* Bias tree from IREF.
Xbias IREF VCC VSS VTAIL VBIF VBQ VSINK VCAS VDB IREP bias
* Test detector on the combiner's output, its follower onto TEST through test_sw.
Xdet CN VCC VSS VCAS VDB VSINK DBIAS_H SEL_REF_H SEL_ZERO_H FO det
Xtsw FO IREP DBIAS_H REP_ON_H TEST VCC VSS test_sw
* Test-mode logic on DVDD (sg13g2 cells, synthesised from rtl/tm_ctrl.sv), then one level shifter
* an output into the VCC domain.
Xlogic RST_N TEST_EN TEST_SEL TEST_CAL dbias sel_ref sel_zero rep_on DVDD VSS tm_ctrl
Xls_dbias dbias DBIAS_H DVDD VCC VSS lvl_shift
Xls_ref sel_ref SEL_REF_H DVDD VCC VSS lvl_shift
Xls_zero sel_zero SEL_ZERO_H DVDD VCC VSS lvl_shift
Xls_rep rep_on REP_ON_H DVDD VCC VSS lvl_shift
* Supply decoupling.
Xdecap VCC DVDD VSS decap
.ends tabard_upmix
