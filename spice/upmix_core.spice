* upmix_core: the signal path of tabard-upmix (hand-written level above the leaf schematics).
* IF transconductor -> Gilbert quad (LO through lo_in) -> LC current combiner -> emitter follower.
*
* The LC current combiner: L_S from each quad collector node (CP, CN) to VCC and C_1 from CP to CN
* (the c1 cell also holds a common-mode branch, CP and CN to a node CM, which a series trap to VSS
* holds near ground at 2xLO).
* At w_R = 1/sqrt(2 L_S C_1) (with the node capacitance) the current into CP is folded into CN, so
* CN carries twice the differential current into R_P/2, R_P = Q w_R L_S. L_S is the lumped ind_q10
* (Q = 10 at 5.2 GHz), outside the drawn core.
*
* Ports: IFP IFN    IF input pads (the bench's DC blocks in front; common mode VBIF on chip)
*        LOP LON    LO input pads (0 V DC)
*        RFOUT      RF output pad (the follower's emitter)
*        CN         the combiner's output node, for the test detector
*        VBIF VTAIL VBQ VSINK   bias from the bias block
*        VCC VSS
.subckt upmix_core IFP IFN LOP LON RFOUT CN VBIF VTAIL VBQ VSINK VCC VSS
* The drawn core: IF transconductor, Gilbert quad and C_1 with its common-mode branch, in one
* layout routed up to the inductor terminals (EP and EN, the quad's emitters, are inside it).
Xgmc IFP IFN BP BN CP CN CM VBIF VTAIL VSS gm_core
* LO input: termination, AC coupling to the quad's bases, base feeds from VBQ.
Xlo LOP LON BP BN VBQ VSS lo_in
* LC current combiner: two shunt L_S to VCC. 2.3 nH: R_P/2 = Q w_R L_S / 2 ~ 375 ohm at Q 10, the gain
* budget's load (architecture, first-cut sizing); c1's capacitors tune w_R to 5.2 GHz with it.
Xls_p CP VCC ind_q10 lval=2.3n
Xls_n CN VCC ind_q10 lval=2.3n
* 2xLO trap: 0.55 nH from c1's common-mode node to VSS, series-resonant with CA + CB (400 fF) at
* 9.8 GHz, so the quad's common-mode 2xLO current finds about 4 ohm instead of the combiner nodes.
Xlt CM VSS ind_q10 lval=0.55n
* Output buffer: the emitter follower from CN onto the RF pad.
Xbuf CN RFOUT VSINK VCC VSS ef_buf
.ends upmix_core
