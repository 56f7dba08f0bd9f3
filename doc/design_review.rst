Second design review of the plan: cases that held
=================================================

Cases from the second review of the plan (a reading of the plan and the specification; nothing
was simulated in that review). Each case below was taken into the design of the first cut; what
was run for it, and its figure, stands in the section named. Cases that did not hold would be
listed apart, with the reason.

Case 1: the gain estimate needs a reference level on TEST
----------------------------------------------------------

The test-mode procedure divides the detector reading by the reference branch's level, but the
plan's pins (RST_N, TEST_EN, TEST_SEL) and its two control lines put only the detector output or
the tail replica on TEST. A tester could not read the reference, and the follower's own offset
(VCC less a corner-dependent Vgs) would stay in any reading. The design adds a fourth control
pin, TEST_CAL, and two states: the reference branch through the same follower as the detector,
and the follower with its input on the top of the load (no drop), so that the tester takes the
reference level as a difference of two readings through one follower and the offset cancels.
The test_mode bench reads only the TEST pin; its estimate error is 0.00 dB (tt, the calibration's
corner), 0.92 dB (slow_cold) and 0.22 dB (fast_hot) against 1.5 dB (schematic, CI run of commit ffc224f).

Case 2: if_gm over 1.5 V Vce when VCC is up before IREF
-------------------------------------------------------

No order is set between VCC and IREF. With the quad base bias referenced to VCC and the IF
transconductor off, its collectors float up, and when IREF starts while VBIF still charges the
IF DC blocks, the transconductor can see more than 1.5 V. The case held: the first cut's
vce_safety run (tt, 2.65 V, IREF at 1.5 us after a 1 us VCC ramp) showed 1.86 V on the if_gm.
The bias block now keeps a small current in the core while IREF is absent, drives VBIF up with
VCC through a charger that runs while the VBIF stack carries less than half its current, and
holds VBQ about 0.15 V low until VBIF is up. The vce_safety bench brings IREF late (after VCC is
at 2.65 V) and takes it away again before its end; with the fix its peak is 1.29 V (tt),
1.29 V (slow_cold) and 1.31 V (fast_hot), and test mode is entered and left at every corner
(schematic, CI run of commit ffc224f).

Case 3: the extracted core has no wires between its drawn blocks
----------------------------------------------------------------

If if_gm, quad and c1 were drawn and extracted apart and joined only in the hand-written core
netlist, the routing between them (about 20 fF on each combiner node, detuning the combiner by
2.4 %) would be neither extracted nor checked, and C_1 would be retuned on a netlist that lacks
it. The drawn core is therefore one cell that places and routes if_gm, the quad and C_1 up to the
inductor terminals, checked and extracted whole, and C_1 is retuned on that extraction. No block
is drawn in the first cut: the rule stands in the drawn core's row of the pending list.
