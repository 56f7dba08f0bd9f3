# Design notes

Each design failure met while building tabard-upmix, with its cause and its fix. Every figure names
the run that gave it and says what it simulated: "block run" is a deck of one or a few blocks with
ideal stand-ins around them; "macro run" is `signoff sim signoff/tabard_upmix.toml BENCH --corner C`
on the whole macro, on the schematic until gm_core was drawn and with gm_core extracted after;
"layout run" is a scratch `signoff run CONFIG --only drc,lvs,pex` on one drawn cell.

## Signal path

**LO-RF isolation with 8 if_gm devices a side (DR1).** Block run (if_gm + quad + lo_in, tt, 24
fixed mismatch seeds): worst sample 28.9 dB against the 30 dB limit; the if_gm's offset was 20.1 uA
rms, not the ~13 uA that the plan assumed. Cause: the offset is the HBTs' area mismatch (the
degeneration's rsil added 0.8 uA rms), so isolation improves only as 10 log N of the devices a side,
and falls one for one with more gain. Fix: 24 npn13G2 a side, each with its own rsil of 24 x Re;
block run worst 33.0 dB, median 37.8 dB. Cost: the rsil area (about 6500 um^2) and 3x the capacitance
on the quad's emitters (next note).

**2xLO common mode on the combiner node doubled with 24 devices a side.** Block run (tt): 134 mV pk
at 9.8 GHz on CN, from 66 mV with 8 a side. Cause: the LO rectified at the quad's emitters drives
their capacitance at 2xLO, and that common-mode current meets the combiner's common-mode resonance
(L_S with each node's capacitance), which sits near 9.8 GHz. Consequence in the macro run
(test_mode, tt): the test detector squares the 2xLO far harder than the wanted tone and leaves its
square law (TEST still falling at 80 ns, 0.45 V below its IF-off level). Fix, in c1: C_1 alone
carries no common mode, so each node had L_S against its own ~60 fF (resonance near 13.5 GHz,
~250 ohm at 9.8 GHz, 153 mV pk on CN with the LO on, -13 dBm of 9.8 GHz at the RF pad). CA and CB,
200 fF from each node to a middle node, move it to about 6.8 GHz, so both nodes are capacitive at
2xLO (about 100 ohm); 25 ohm of rsil from the middle node to VSS damps the new resonance (Q about
14 to about 3), and C_1 is cut from 176.7 to 76.7 fF so that 2 C_1 + C_A keeps the differential
tuning. Block run (combiner + follower, tt): 2xLO on CN about 60 mV pk. Macro run (conversion, tt,
this issue): gain 11.14 dB, LO at the RF pad -74.0 dBm.

**The quad's mean Vce with the LO on is K - 0.14 V.** Block run (tt): 0.967 V against K = 1.11 V,
because the LO rectifies at the common emitters. Kept: the VBQ formula balances the quad's peak Vce
(1.22 V at fast_hot) against the if_gm's headroom (0.918 V minimum Vce at slow_cold, 2.35 V).

**Tail current 2.84 mA, not 3 mA.** Block run (tt): the tail's Vds is 0.356 V against 0.44 V in the
diode-connected reference, and channel-length modulation takes the difference. Accepted in the
first cut (the gain budget holds); a reference at the tail's Vds would mend it.

**The emitter follower oscillated at 13.5 GHz.** Block run (combiner + follower, kick): with a
15-30 ohm base stopper the kick grew to 0.4 V (decay ratio 2.7, then 1.1), while the 3-7 GHz AC
figures showed only a slightly negative input conductance. Cause: a follower with a capacitive
load (146 fF of pad and ESD, about 280 fF of sink drain) has a negative input resistance above the
tank's resonance, where the combiner node is capacitive. Fix: a 151 ohm rppd base stopper (100 ohm
was the onset of a clean decay); it costs about 0.5 dB. Lesson: judge stability by the kick
transient, not by the in-band AC.

**The supply spur is set by the follower.** Block run (tt, 10 mV at 100 MHz on VCC): 5.1/5.3 GHz
sidebands at -71 dBc on CN but -60 dBc at the pad: the ripple follows CN to the follower's output,
and its current through the bench's 20 pF and 50 ohm modulates the follower's re. Within the
-40 dBc limit; the only levers (more sink current, a smaller DC block) are outside the budget.
In the whole macro (CI run of commit a15a6f3) the worst spur is -54.8 dBc (slow_cold, 5.1 GHz):
the row is met, the architecture's -60 dBc design budget is not. Open.

**2xLO at RFOUT, the largest tone (design review R1).** Macro run (conversion, schematic, tt):
+3.9 dBc at 9.8 GHz. A run with 0 V sense sources on every port of the quad and if_gm split the
common-mode 2xLO current into the quad's collectors (1037 uA pk): 990 uA is drawn by the if_gm side
of EP/EN (its 48 collectors and wiring, about 97 fF a node, swinging 82.6 mV at 9.8 GHz) and 88 uA
comes through the quad's bases. (The device current vectors of ngspice's VBIC left 600 uA of that
node's current unaccounted, so they are not used for capacitive currents.) The arithmetic of the
review's routes (fewer if_gm devices, a cascode, a larger common-mode branch) gives about -5.6 dBc.
Attempt 1, a series trap from c1's common-mode node through a 0.55 nH ind_q10 to VSS, took 2xLO to
-17.4 dBc but moved the common-mode resonance of the trap's inductance and the nodes' capacitance
to about 29 GHz, and 4xLO rose from -15.4 to -7.3 dBc, 6xLO from -28.8 to -9.8 dBc; damping at
the middle node only moved that resonance. Attempt 2 adds less LO swing at the quad's bases (a
25 + 25 ohm tap in each half of lo_in's termination): each 3 dB less LO takes 3.5 dB off 2xLO,
7 dB off 4xLO and 13 dB off 6xLO at the source. Together (macro runs, schematic): 2xLO -24.5,
-28.2 and -17.7 dBc (tt, slow_cold, fast_hot), 4xLO -18.7 dBc at tt, gain 11.13 / 9.53 / 8.55 dB
(from 11.11 / 9.31 / 8.83), the kick still decaying (0.0077). Attempt 2 is kept.

**The drawn core detuned the combiner.** Macro run (conversion, extracted, tt, C_1 at 76.6 fF):
gain 9.54 dB against 11.13 dB on the schematic, the image at -5.3 dBc. An AC run of the combiner
on the extracted netlist put the differential peak at 5.075 GHz: the layout adds about 20 fF to
the 407 fF of the tank. C_1 retuned on that extraction to 64.2 fF (two halves of 4.57 um): peak at
5.2 GHz (405.7 ohm), trap unchanged at 4.0 ohm.

**LO-RF isolation under 30 dB at slow_cold.** Recorded run (`make isolation-corners` at 762d527,
extracted core): 4 of 24 seeds under 30 dB at slow_cold, the worst 28.30 dB (tt 31.46 dB, fast_hot
34.61 dB). The weakest seeds are those with the largest if_gm offset (15-21 uA), so the leak is the
offset current switched to 4.9 GHz, and at slow_cold the combiner's centre (5.0 GHz) passes more of
it than at tt. The offset current and the gain both scale with the transconductor, so an absolute
isolation figure improves one for one with gain given up, and the gain had margin to give (8.26 dB
at fast_hot). Fix: a 27 ohm back-termination in ef_buf between the emitters and the pad: 3.5 dB
less at RFOUT for the wanted tone and the leak alike (gain 7.69 / 6.65 / 4.75 dB, macro runs at
2a884b7), the same 2xLO in dBc, the supply spur 1 dB lower, and an output near 32 ohm. More if_gm
devices would have helped by 10 log N only, with the rsil bank growing as N squared in area.

## Bias and test mode

**PMOS mirror at 84 uA.** Block run: the hv cascode (Vgs 1.05 V) left the mirror device in
triode; widened, it sat at Vds 0.89 V and channel-length modulation gave +17 %. Fix: a narrow
4u/1u cascode that puts the mirror device at Vds about VTAIL.

**IREP 20 % high into the tester's 1.0 V pin.** Cause: channel-length modulation of the lv
replica. Fix: an hv cascode.

**VBQ held at ground deadlocked start-up.** Block run: the if_gm saturated, its base current
starved VBIF, and VBQ was never released. Fix in the first cut: VBQ held about 0.15 V low, not at
ground, until the VBIF stack carries current.

**If_gm over 1.5 V Vce while IREF is absent or late (second review, case 2).** Macro run
(vce_safety, tt, 2.65 V): 2.47 V on the quad at the end of a 10 ns VCC ramp (VBQ lagging VCC), and,
with a 1 us ramp and IREF arriving at 1.5 us, 1.86 V on the if_gm: VBQ is up at 2.16 V while VBIF
stays near 0 V until about 1 us after IREF arrives (it must charge the bench's two 100 pF IF DC
blocks from a 200 uA stack), so the if_gm is off and its collectors float up to 1.6-1.86 V. Fix:
a keep-alive current switched into VTAIL and a VBIF charger that runs while the stack is low, so
VBIF comes up with VCC whether IREF is there or not. Macro runs (vce_safety, before the new c1 and
det): 1.295 V (tt), 1.292 V (slow_cold), 1.312 V (fast_hot), test mode entered and left at every
corner.

**If_gm Vce 0.73 V at 2.35 V, -40 C (design review DR9).** Operating point (tools/headroom.py:
ss MOS, worst-case capacitor and HBT, res_wcs): lowest if_gm Vce 0.732 V against the 0.75 V budget
(res_bcs 0.757 V), while the tail's Vds had 0.53 V against its 0.3 V. Cause: VBIF replicated the
if_gm device and tail exactly, so the tail took its whole Vgs as Vds. Fix: the replica's rsil cut
from 450 to 300 ohm moves 30 mV from the tail to the if_gm. After: if_gm Vce 0.758 / 0.777 V,
Vbc 0.091 / 0.072 V, tail Vds 0.502 / 0.510 V (res_wcs / res_bcs).

**The transmission gate on TEST.** Block run (slow_cold): a PMOS switch alone did not pass the
follower's 0.98 V; TEST read 0.9 mV. Fix: a transmission gate, with break-before-make sensing the
NMOS half's gate.

**Detector readings took over 100 ns to settle after power-up.** Cause: the VCAS bias's RC
(80 kohm with 0.6 pF). Fix: 40 kohm and no capacitor on VCAS.

**The level shifter's output stayed high after DVDD was removed** (block run, tt and fast_hot),
and drew 110-200 uA with its input high. Fix: a stronger always-on pull-down and a smaller input
NMOS; block run: output below 0.1 uV without DVDD at ss, -40 C, VCC 2.65 V.

**TEST slews in detector mode.** Macro run (test_mode, tt): TEST falls at 5.8 mV/ns, the 0.3 mA
follower sink discharging the tester's 50 pF. Fix: a 1 mA sink (10 VSINK units, only in test mode)
and a follower twice as wide (120 um), so TEST falls at about 20 mV/ns and settles on the switch's
resistance.

**The single-HBT squarer is not square with the LO on.** A lone HBT's exponential squares the
sum of the wanted tone, its image and the 2xLO common mode on CN; the 2xLO (wanted + image in
frequency) makes a cross term of odd order with them, so the reading depends on the LO's phase and
level, not only on the wanted tone (first cut, before the c1 fix). Fix: an emitter-coupled pair
on a 120 uA tail, its second base at an RF ground; the common emitter's DC rise,
Vt ln cosh(v/2Vt), is even in v, and a third HBT in a translinear loop (V_BB = 2 Vbe of a stack)
turns it into current with a known law. The reference branch is the same loop without RF.

**The new squarer's reference pair saw 1.57 V while VCC ramped.** Macro run (vce_safety,
slow_cold, 2.65 V, before the fix): QRA at 1.574 V Vce at 0.85 us. Cause: V_BB comes from a pmos
mirror that runs only once VCC is above about 2.3 V cold, while the pair's tails (on VDB, up from
0.5 us) already pulled the emitters to 0 V and the collectors' node CT followed VCC one Vbe below.
Fix: a 100 kohm bleeder from VCC into the V_BB stack, so V_BB rises with VCC; after: 1.285 V
(vce_safety, slow_cold).

**The squarer's pair sits at 1.25 V Vce with test off at fast_hot.** Macro run (vce_safety,
fast_hot, 2.65 V, first cut): QB at 1.248 V over the last 110 ns of test off, against
the architecture's 1.2 V test-off budget for the detector (the 1.5 V row is met; 1.120 V at tt,
0.977 V at slow_cold). Cause: the pair's collectors sit one Vbe below VCC and its emitters at
V_BB - Vbe = Vbe, so its Vce is VCC - 2 Vbe: largest hot at 2.65 V, smallest cold at 2.35 V,
where the pair needs it. Open: a second collector diode would take another Vbe and leave the pair
near saturation at slow_cold, 2.35 V; a collector bias that tracks V_BB rather than VCC is the
next try.

**The test mode's readings trailed for tens of ns on the extracted core.** Macro run (test_mode,
extracted, the readings cut to 20 ns with the IF off and 50 ns with it on): each IF step settled
with about 8.7 ns, and the runs took over 20 minutes a corner. Two causes. TEST's 50 pF sat behind
about 170 ohm of follower and transmission gate: S1 is now four times as wide and the follower runs
at 2 mA, about 4 ns. And the follower's gate was driven from the detector load DN through two 2 um
pmos select switches in series, so DN itself took about 4 ns after each step (a run saving the
detector's inner nodes showed QD's base settled at once and DN trailing); doubling the follower
made that worse, and lowering the detector's 20 kohm base feeds to 5 kohm changed nothing while
costing 0.5 dB of gain (QA's feed loads CN through CC), so both were taken back. The select
switches are now 6 um.

**Fast VCC ramps break the 1.5 V device-safety limit.** Recorded run (`make powerup`, schematic,
first cut): 10 ns ramps give 2.47 / 2.61 / 2.32 V (tt, slow_cold, fast_hot) on the quad, 100 ns
ramps 2.03 / 1.99 / 1.91 V on the detector's pair, while vce_safety's 1 us ramp holds 1.31 V.
Causes: VBQ moved by only a quarter of a fast step (R1 charges CQ2 and both C_c against 1 pF of
CQ1 to VCC); V_BB and the detector's base nodes climbed through the 100 kohm bleeder from near
0 V; VBIF charged the IF DC blocks (50 + 50 ohm into 100 pF, 10 ns) late, because its charger
follows EN on 1 uA, and the if_gm's emitters trail the pads by 0.6-0.7 V while the quad's float
at VBQ less a Vbe. Attempt 1 (a scratch copy: CQ1 12 pF, 1 pF from EN to VCC with MSU 40 um, the
detector's base capacitors split to VSS and VCC): 100 ns ramps 1.34-1.37 V, 10 ns ramps 1.49 /
1.55 / 1.58 V. Attempt 2: CQ1 15 pF to VCC alone (a fast step moves VBQ by 0.88 of it), MSU
1000 um, 6 pF from EN to VCC: 1.40 V worst. Attempt 3, kept: 10 pF from EN to VCC. `make powerup`
at 8262842 (extracted core): 1.366 / 1.379 / 1.366 V at 10 ns and 1.305 / 1.284 / 1.313 V at
100 ns; the project row vce_peak_powerup now holds it. A stronger VBQ hold (8 kohm) was tried and
dropped: EN stays partly high long after IREF arrives, and the quad reached 1.45 V as the LO
started. The design holds for ramps down to about 10 ns: a 5 ns ramp puts the quad at 1.63 V at
slow_cold (ngspice run of the powerup deck).

**A VCC dropout left EN below VSS and the IF pair at 1.58 V.** Macro run (the powerup bench's
dropout case, added for this: VCC up in 10 ns, down in 100 ns at 1 us, off for 0.5 us, back in
10 ns, IREF present; bias as above; gm_core extracted, the other cells schematic, as in every run
of this note): 1.510 V (tt), 1.580 V (slow_cold), 1.411 V (fast_hot) and
1.503 V (fast_hot's devices at -40 C), each on the if_gm about 11 ns after VCC returned. Cause:
CEK coupled EN to VCC, so a falling VCC drove EN below VSS, where only junctions held it (-0.79 V
after the fall, -0.46 V at the end of the dropout). On the return EN reached about 2.0 V instead of
2.5 V and MSU charged VBIF and the IF pads late (VBIF 0.96 V 10 ns after the return, against
1.32 V from a discharged die), while CQ1 carried VBQ up with VCC at once. Every earlier run had
started from a discharged die. Fix: CEK (15 pF) now lifts a node of its own, KICK, which gates MSU.
A Schottky clamp (DKC, schottky_nbl1 Nx=10) stops KICK near -0.4 V as VCC falls, and RK
(100 kohm) returns it to VSS. EN keeps the static start-up logic and drives MNH and a 20 um
follower, MSE. Trials on copies of the bias netlist (`signoff sim ... powerup --at cycle=1`):

| trial | dropout, tt | 10 ns ramp, tt | slow_cold |
|---|---|---|---|
| KICK with 20 kohm to VSS, CEK 10 pF, no clamp | 1.409 V | 1.392 V | |
| plus an lv MOS clamp and a second VBQ hold gated by KICK | 1.379 V | 1.380 V | |
| CEK 15 pF, hv MOS clamp | 1.364 V | 1.366 V | 1.418 V; 1.517 V after 0.2 us off (KICK at -1.3 V) |
| Schottky clamp, no KICK-gated hold, 20 kohm | 1.364 V | 1.366 V | 1.416 V; 1.415 and 1.420 V after 0.2 and 2 us off |

The KICK-gated hold had raised the quad at the return (1.422 V at slow_cold), so it was dropped.
With 20 kohm, KICK stayed under 1 V on vce_safety's 1 us ramp and the if_gm rose from 1.087 V to
1.279 V at fast_hot. A wider MSE made this worse (1.40 V with 100 um and 1.55 V with 300 um at
slow_cold), since its gate slows EN, which rises on 1 to 11 uA. RK of 100 kohm (tau about 1.7 us)
keeps MSU on through a 1 us ramp and was kept. `make powerup` at c7cc018: dropout 1.364 / 1.416 /
1.365 V and 1.352 V at fast_hot and -40 C, 10 ns ramps 1.365 / 1.380 / 1.366 V and 100 ns ramps
1.215 / 1.161 / 1.244 V (tt / slow_cold / fast_hot; doc/crossings.md). The dropout case at
slow_cold read 1.398 V after 0.2 us off and 1.406 V after 2 us (the same netlist in a copy, before
the commit). vce_safety's 1 us ramp now peaks on the quad after IREF arrives, at 1.255 / 1.254 /
1.266 V (CI run of 337c515) against 1.238 / 1.239 / 1.243 V before: EN, no longer lifted by CEK,
no longer holds VBQ low while IREF is absent, and VBQ dips by about 0.09 V when the hold engages on
IREF's arrival. The same CI run read the supply spur at slow_cold at -56.9 dBc (-57.4 dBc before;
the bias of c7cc018 against the one before it, run one after the other: -56.87 and -57.40 dBc).
Copies with one new device taken out read -58.4 dBc without DKC, which carries no 100 MHz current
at zero bias, -58.5 dBc without MSE and -58.0 dBc with CEK at 10 pF, so a 0.5 dB move at this level
lies within the transient's spread rather than in a coupling path.

**The reference branch's mismatch moved the test-mode estimate 2.4 dB.** Recorded run (`make
test-mode-mismatch` at 003ec52, extracted core, 8 fixed seeds at tt): errors 0.14 to 2.41 dB,
sample 6 failing the 1.5 dB limit. Cause: the estimate divided each IF on-off change, which is the
detector's own bias current times its load times x, by the reference branch's drop, and the two
branches share no device that sets their currents: QD against QR, the pair QA/QB against QRA, four
tail units against two. The kit draws every npn13G2 instance's area with a 10 % sigma whatever
its Nx, so their ratio had a spread of about 20 %. The detector's drop over the reference's was
0.81 to 1.76 on the 8 seeds, and each error was 10 log10 of that ratio (over its nominal 1.004)
within 0.21 dB. A DC operating point of the macro on 40 seeds (scratch copies of the test_mode deck
that signoff wrote at 003ec52, extracted core, tt, test mode on, LO and IF off; one seed's operating
point failed in two of the three variants) put the ratio's spread at 0.74 dB sigma as drawn (39
seeds), 0.54 dB with every detector and reference device split into four instances (40 seeds,
1.52 dB worst), and 0.41 dB with degenerated tails on a local master added (39 seeds, 1.32 dB
worst): the matching that R3 names would have needed a four-fold larger detector and would still
leave over 1.3 dB on the worst seed. Fix, kept: the detector is its own reference. Each change is divided by the detector's own
IF-off drop (zero minus IF-off reading), which carries its bias current, its load and the LO's own
small squared term; the reference reading stays as a bias screen. `make test-mode-mismatch` at
4909341 (the same seeds, the calibration remade): 0.03 to 0.21 dB.
This departs from the architecture's procedure, which divides by the reference level; the circuit
is unchanged.

**KLU could not find some operating points.** Macro runs: with KLU as the configuration's solver,
2 of 24 isolation seeds and the dvdd_absent bench failed their operating point ("timestep too
small"); with a 1e12 ohm shunt on every node, 1 of 24 seeds still failed; after the power-up
capacitors, test_mode's zero reading at fast_hot failed without the shunt although those
capacitors are open at DC. Sparse converges on all of them. Fix: the configurations stay on
Sparse; test_mode and vce_safety, which CI runs only at the fixed corners and which set its
length, take KLU with the shunt in their decks. `make crossings` at 003ec52 then found test_mode's operating point with test
mode on failing under KLU at ff_hot_2v35 and rc_wcs_ff_hot_2v65 (gmin stepping, source stepping and
the transient op all failed). Tried on those decks, in ngspice directly: gmin 1e-11 moved the
failure to another reading; a 1e10 ohm shunt failed; a 1e9 ohm shunt converged but moved the
detector's drop by 0.6 %; KLU without the shunt failed at fast_hot; Sparse converged on all three,
and so runs those two crossings (doc/crossings.md), but a timing run of Sparse at the sign-off corners
spent 10 minutes at slow_cold on two of the five transients, so CI kept KLU.

**KLU's failures were the solver's, not a second state of the die.** The test-mode procedure on the
24 isolation seeds at tt (eba46f4) found no operating point on seeds 14 and 15. A scratch deck with
only the procedure's five operating points, in its order (`signoff sim --samples 24` and the nine
crossings, b8cff85) reproduced it in seconds: under KLU seeds 14 and 15 failed their first point
(test off) and ff_hot_2v35 its two detector points, with the singular matrix reported on a
different node each time. The same deck on Sparse passed all 36 dies and corners, and each failing
case reached the working state of a passing seed (EN 0.09 V, VBQ 2.22 V, VBIF 1.30 V at tt; VCC
12.1 mA test off, 14.0 mA test on). Given that state as a guess, KLU converged too. The loop cut at
EN, at VBQ and at VBIF with a swept source (Sparse, seed 14) crosses zero once in each, and holding
VBQ at 0 V takes 355 uA from outside against the hold's 80 uA, so the block decks' state (above)
is not a DC state of the rig. Which cases KLU failed moved with every small change to the deck
(shunt, gmin, MPW off, nodesets, 1 Gohm pulls on the test-mode nodes that float): 28 to 34 of the
36 passed. Fix: the test-mode procedure runs on Sparse with the shunt kept, so the readings stay
those the calibrations were made from (0.0008 and 0.0006 dB at tt). It costs 529 against 339 CPU s
at tt. vce_safety keeps KLU, since it converges at CI's corners; it carries the same risk.

## Model and characterisation

**The model's first block decks found the bias in a second DC state.** Block run (the model's first
decks, tt, gm_core extracted: the blocks around gm_core instanced one by one with the detector's and
the switch's controls tied low and CP, CN held at VCC by sources): the operating point settled with
the bias's EN node at 2.14 V, VBQ held at 0.17 V, the quad off and the if_gm saturated, so that the
IF pads read 55 ohm differential at 300 MHz; a transient from that point stopped at its first step.
The macro's benches, the same blocks on the benches' rig, all settle in the working state (VBQ 2.22
V, EN 0.09 V at tt), and a 20 us VCC ramp with IREF present ends in it at every corner (`make
slow-powerup` at c7cc018: VBQ 2.22 / 2.24 / 2.21 V and VCC current 12.2 / 11.8 / 12.6 mA at tt / slow_cold /
fast_hot, EN under 0.1 V). Fix in the model: its block runs are the macro on the rig, with sources
and probes on inner nodes, so they share the benches' operating point; the model stops if VBQ is
under 1 V. The second state is a DC solution of the block decks' circuit, with CP and CN held by
sources; on the benches' rig it is not (the note on KLU above). A VCC sweep up and down with the
test mode on (scratch deck, b8cff85, Sparse) does show two branches below the supply range: EN
differs by 0.58 V at 1.25 V (tt) and by 0.42 V at 1.02 V (ff_hot_2v35), from the VBQ hold's loop
(EN, MNH, VBQ, the quad, the if_gm, VBIF and the stack sense back to EN; with MNH's gate tied low
the branches meet). Above about 1.3 V both branches give the working state. Not changed, since the
power-up Vce limit rests on the hold; a supply glitch into that range has not been run.

**The CN sweep stalled at slow_cold.** Model block run (transfer_dc, slow_cold): CN swept +-1.2 V
about VCC in 4 mV steps fell back to a transient operating point near +1.2 V and had not finished
after 5 minutes; without a DC load on RFOUT the sweep failed near +0.55 V (the model bench at
78c499b), and with RFOUT's 50 ohm returned to its quiescent voltage it still failed near +0.53 V
under the planted fault vsink_unit_wide (the CI run of 1ebc847, whose faults check then failed: a
model that cannot run is no catch). Fix: CN swept from -1.0 to +0.4 V about VCC in 10 mV steps.
Only the downward swing takes the quad towards saturation; above the sweep the model holds the
curve's last value, where the collector only gains Vce.

**The model's first follower did not compress enough.** The first cut applied the follower's DC
curve to CN's waveform. Against the transistors' output power sweep at tt (`make two-tone`), it
compressed 0.34 dB at -9 dBm IF where the transistors compressed 0.85 dB, and put OP1dB at +1.0
dBm against -1.9 dBm. A conversion run at -30 and -9 dBm with the if_gm's, the quad's and the
combiner nodes' currents and voltages saved (scratch decks, tt, gm_core extracted) split the
transistors' 0.85 dB as if_gm 0.26 dB (the model's DC curve gives 0.26 dB), quad 0.05 dB, combiner
0.08 dB and follower 0.46 dB. The follower driven at 5.2 GHz compresses 0.1 dB at 0.34 V on CN,
0.34 dB at 0.48 V and 0.74 dB at 0.58 V, while at -9 dBm CN carries the wanted line at 0.44 V and
the image at 0.16 V, whose envelope reaches 0.6 V; its DC curve, without the pad's and emitter's
capacitive current, compresses less. The same conversion run for 35 ns gave the same output power,
so the transistors' compression is not a settling artefact. Fix: the follower's complex gain is
measured at 5.2 GHz over seven CN amplitudes (follower_rf) and applied to CN's RF envelope; the
model then compresses 0.80 dB at -9 dBm and puts OP1dB at -1.3 dBm.

**The model's OIP3 was 3 dB over the transistors' at -20 dBm a tone (first attempt).** Records at tt
(`make two-tone`, doc/characterisation.md): the transistors' two-tone gives 8.0 dBm at -20 dBm a tone,
the model 11.4 dBm at the same level (its -30 dBm figure, which the oip3 row judges, is higher
again). At -30 and -25 dBm a tone the transistors' IM3 lines sit near -78 dBm whatever the level,
the bench's floor (a 25 ns settle changed nothing), so only the -20 dBm run reads a third-order
product. The same two-tone with the stages' currents saved (scratch deck, tt, -20 and -25 dBm a tone,
gm_core extracted) gives the IM3 in dBc of each stage's tones: the if_gm's output current -53.3 dBc
at -20 dBm (the model's DC curve: -53.8 dBc), the quad's collector current -50.9 dBc, CN -46.7 /
-43.7 dBc, the load -43.3 / -40.8 dBc; at -25 dBm each stage's IM3 is 10 to 11 dB lower, a
third-order slope. So the combiner node adds 4 to 7 dB of IM3 to the quad's current. With the LO
off, 0.41 V of 5.2 GHz on CN from injected currents shows no compression of CN's impedance (403.5
against 403.9 ohm), nor with the quad's bases held at VBQ +- 0.225 V (409.6 against 408.8 ohm): the
node is nonlinear only while the LO switches the quad, which no short block run of the model holds.
Not mended by that attempt. The -78 dBm "floor" and the steep IM3 slope were later found to be the
bench's own (the next note), so the split above rests on a bench that read its products wrong.

**The two-tone bench's floor was its own.** Bench runs (two_tone, tt, gm_core extracted): with the
solver's variable steps interpolated onto the FFT's 5 ps grid at reltol 1e-4, the products at -30
and -25 dBm a tone sat near -78 dBm whatever the drive. Two fixes failed on the way. tmax at the
5 ps sample step with the truncation-error control off kept the floor at -78 dBm, because the
steps were too coarse at the LO's edges. A breakpoint on every sample with variable steps between
them lowered the floor, but read the IM3 lines 3 dB low at -25 dBm (2 dB low at reltol 3e-6), an
error that the empty bins do not show. Fix (benches/two_tones.spice): a PWL triangle puts a
breakpoint every 5 ps, tmax 1.25 ps with trtol 1e6 solves every 5 ps with the same seven steps,
reltol is 1e-5, and the FFT takes the solver's own points over 40 ns (no interpolation). The floor,
the highest line at 5.15, 5.20 and 5.25 GHz where only products above tenth order fall, is -99.6
dBm at tt, and at -25 dBm a tone the IM3 lines stand 24 dB over it. Halving the steps moved the
lines 0.2 dB. With KLU the -15 dBm run stopped at 43.6 ns ("timestep too small"), and at reltol 1e-5
slow_cold lost its operating point until the 1e12 ohm shunt was added, so the bench runs on Sparse
with the shunt. The transistors' IM3 now rises 15.7 dB from -25 to -20 dBm a tone at tt, close to
third order.

**The model's second attempt: the quad and combiner from a switching block run.** model/decks/
combiner_rf.sp drives an ideal 300 MHz current into the quad's emitters, the LO switching and the
if_gm's collectors at their DC, at 0.1, 0.3, 0.5, 0.7 and 0.9 of if_gm's largest current (about
3.1 mA), and reads CN's 5.2 GHz line at each. This curve replaced the quad's DC collector curve.
Failures met while building it:
- At reltol 1e-4 the run showed about 1 degree of AM-PM in steps, the solver's own (0.3 degree at
  1e-5). Fixed 2 ps steps mended it and halved the run; 1 ps steps gave the same curve to 0.01 dB.
- Amplitudes in amperes put the fit's A^6 column under least squares' cut-off, so the fit dropped
  its top term. The fit now scales the amplitudes to the largest.
- The quad's current taken from CN's whole envelope carried the beat with the image. Only the upper
  sideband is used now.
- Fixed drive levels up to 2.6 mA did not reach fast_hot's compression point, so OP1dB failed. The
  levels are now fractions of if_gm's largest current.
Against the transistors (`make two-tone`, runs at afd7c52 and 83efe3c) the model came within 1 dB
at -20 and -15 dBm a tone, but read 2.0 to 2.7 dB high at -25 dBm at every corner and 1.4 dB high
at fast_hot at -20 dBm.

**The model's third attempt: each gain curve weighed against its own compression.** Recomputing the
model from that record's block runs with one fit changed at a time (scratch script) showed that the
follower's curve, not the combiner's, set the model's small-signal IM3. Its fit over 0.02 to 0.78 V
was unweighted, so the top points fixed its A^2 term. Changing only the follower fit's order moved
the model's OIP3 at -25 dBm a tone from 7.7 to 13.6 dBm at tt. Fix (model/mixer.py, even_fit): each
point's residual is divided by its own A^2, so the small drives fix c_1 and the large ones the
higher terms. On the same block runs the model then lies within 0.76 dB of the transistors at all
nine corner and level pairs, and OP1dB moves by 0.01 dB at tt. `make two-tone` at 5122385 (the
record in doc/characterisation.md) confirms it: within 0.76 dB on the differential macro and 0.96 dB
on the single-ended one at every corner and level, both largest at fast_hot and -25 dBm a tone.

**Device safety at high drive.** Records (`make operating-range` at 1893f86, fast_hot, 2.65 V,
gm_core extracted): with
the IF at -10 dBm the quad devices on CN peak at 1.606 to 1.609 V for any LO from 0 to +6 dBm.
Cause: the stronger output swings CN about 0.43 V either side of VCC while the LO pulls the quad's
emitters down to 1.40 V. No change, since this is outside the specification's drive: at fast_hot
the datasheet bounds the IF at -13 dBm (1.497 V at +6 dBm LO) and gives -16 dBm for the
architecture's 1.45 V budget, and it says that at typical process and 27 C the IF at -13 dBm takes
the quad on CN above 1.5 V.

**2xLO at +6 dBm LO.** Records (`make gain-lo-power` at 6eb2ab9): at fast_hot with the LO at +6 dBm,
2xLO at RFOUT reaches -9.0 dBc against the project row's -10 dBc; it rises about 4 dB for each 3
dB of LO. The row holds at 0 dBm, where CI judges it, and at +3 dBm (-12.5 dBc). The datasheet gives
the LO range as -6 to +3 dBm.

**The output match at fast_hot.** Records (`make sparams` at 1893f86): the RF return loss at 5.2 GHz
is 13.2 / 16.2 / 10.0 dB at tt / slow_cold / fast_hot, against the reference paper's measured 23 dB.
At fast_hot the output is about 26 + 4j ohm: the 27 ohm back-termination at its bcs corner and the
follower. No row asks for a match; no change.

## Single-ended LO

The runs below are `signoff sim` runs of the single-ended macro on its board at one corner, gm_core
extracted, each a variant of benches/se_conversion.sp (test off, IF and LO on, figures at 4.9 GHz
from the last 10 ns). All but the last were scratch decks, not committed, whose macro differed from
spice/tabard_upmix_se.spice only as each note says. Before them, the arithmetic of the design review
(Q1, Q2) was redone with an AC sweep of the same macro about its operating point with the LO off.

**LO_GND's bounce reached the quad's bases.** Scratch run (tt, the two-element lattice sized with
the inductors' loss, lo_in's taps on LO_GND as the plan had them): LO-RF isolation 24.2 dB, 41 mV pk
of common-mode LO at the bases, VSS 2.1 mV. Cause: the LO's 6.3 mA return through LO_GND's 0.2 nH
(6.2 ohm at 4.9 GHz) moves LO_GND 42 mV pk against the board. With the taps there the whole LO
network rides on LO_GND, and the quad's emitters follow that common mode into the if_gm's collector
capacitance. Two fixes that kept the taps on LO_GND were tried. A 5.27 pF series capacitor with a
200 ohm bleed, resonating the downbonds, left 8 mV on the inner LO_GND, because the LO pad's own
capacitance still returns to the pad. With a common-mode trap at the bases as well (two 0.94 pF and
0.5 nH to VSS), isolation was 41.5 dB, but the trap's capacitors loaded the LO and the gain fell to
4.5 dB. Fix: the taps stay on VSS, as in the differential macro. In balance they carry no current,
so the LO's return still flows through the balun's shunt arms into LO_GND alone. The two shunt arms
(a capacitor at one output, an inductor at the other) are parallel-resonant for common mode, which
keeps LO_GND's bounce off the outputs. Scratch run (tt, same lattice, taps on VSS): 49.9 dB, 2.6 mV,
VSS 1.7 mV. The final lattice with its taps on LO_GND gave 25.2 dB and 36.6 mV.

**The two-element lattice lost its balance at the capacitance corners.** Scratch runs (taps on VSS):
1.0 dB and 8.1 degrees at slow_cold, 0.91 dB at fast_hot, with 9.0 and 5.0 mV of common mode at the
bases against the 3 mV budget. The rows held (isolation 42.2 and 45.9 dB). Cause: with all
capacitors at 0.9 or 1.1 of their value, the low-pass arm's output moves one way and the high-pass
arm's the other, about 0.95 dB each way in the arms' own arithmetic. Two common-mode traps were
tried. One at the bases (two 0.46 pF and 1 nH to VSS) cost 1.3 dB of gain. One at lo_in's taps (two
0.94 pF and 0.5 nH) cut the common mode at the bases to 0.8-2.8 mV, yet isolation at slow_cold fell
from 42.2 to 39.0 dB with VSS at 3.0 mV, so the bases' common mode did not set the leak there. It was
not kept, since the imbalance is better removed where it arises. The reference paper's lumped rat-race
holds its balance over capacitance in the same arithmetic (0.07 dB with ideal ports). But each of
its nodes has a shunt capacitor to its ground, which puts LO_GND's bounce on its outputs, so it was
not built. Fix: a third-order lattice, a tee in each arm (L1, C1, L3 low-pass; C2, L2, C3 high-pass).
tools/lo_balun_fit.py fits its six values with ind_q10's loss at the three capacitance corners, in a
nodal model that holds both grounds' bonds and the pads. The fit gives 0.6-1.0 mV of common mode at
the outputs and 20-25 dB of return loss. Macro runs of the committed cell (commit 5c0d58b), at tt /
slow_cold / fast_hot:

| figure | tt | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| common-mode LO at the bases | 1.64 mV | 1.44 mV | 1.64 mV | 3 mV |
| amplitude imbalance at the bases | 0.28 dB | 0.25 dB | 0.31 dB | 0.5 dB |
| phase error at the bases | 0.60 deg | 0.35 deg | 0.25 deg | 5 deg |
| die VSS at 4.9 GHz | 0.90 mV | 1.01 mV | 0.99 mV | 5 mV |
| LO return loss | 23.5 dB | 29.6 dB | 17.9 dB | 10 dB |
| LO at RFOUT below 0 dBm, no mismatch, IF on | 46.6 dB | 45.4 dB | 48.4 dB | 40 dB |

**lo_balun's first schematic held its inductors, and signoff refused it.** `signoff sim
signoff/tabard_upmix.toml se_conversion --corner tt` stopped before simulating: "the schematic of
lo_balun has no .subckt ind_q10, which lo_balun uses". Cause: signoff takes each listed leaf cell's
netlist as complete, and ind_q10 is a hand-written subcircuit of the level above, not an xschem cell.
Fix: lo_balun holds the three cap_cmim and their wire loads, and tabard_upmix_se places the three
ind_q10 between its pins, as upmix_core places L_S outside gm_core. The same run then gave the
figures of the table above.

## Schematics

**The leaf schematics were typed out by a script (design review R6 and S6).** tools/schgen.py
wrote each leaf cell from a Python description as a grid of devices with a net label on every pin
and no wires; in bias (60 devices) and det (64) no current could be followed. Fix: every leaf cell
is drawn by hand in xschem, in signal flow with wires, VCC at the top and VSS at the bottom, with
the reason for each size beside its device. tools/schgen.py and the descriptions are gone, and
tools/netlist.sh netlists each .sch as it stands.

- Matched repeated devices are instance arrays written with `..` ranges: `Q[1..47..2]` and
  `Q[2..48..2]` (if_gm's two sides), `RE[...]`, `QA[1..2]` to `QD[1..2]` (the quad's switches),
  `QF[1..6]` (ef_buf), `QM`, `QL`, `QT` and `QRT` (det), `MR[1..3]` and `MNB[1..2]` (bias). xschem
  writes one line an element under the old names (XQ1, XQ3 ...). A `[1:6]` range would give XQF[1]
  and nets such as E[1], which ngspice cannot read in v().
- The kit draws each device's mismatch in the order of the netlist, so every cell that the benches
  simulate from its schematic keeps its old device order, and its netlist is the old one line for
  line. Matched devices that are not next to each other in that order stay separate instances
  (det's detector and reference twins, bias's MT0 and MT1). Only gm_core's cells changed their
  order, to draw each side of the pair and each switch of the quad as one array: the benches
  simulate gm_core extracted, and LVS does not depend on order.
- A wire's own `lab=` does not name a net in xschem; every internal net needs a label symbol, or it
  comes out as net1 (met in lvl_shift and if_gm's tail while drawing).
- xschem's vdd and gnd symbols are global labels and add `.GLOBAL` lines; the sheets use plain labels.

The netlists before (`make netlists` at 7eebe53, the last commit with the writer) and after
(e398469) were compared cell by cell with
`netgen -batch lvs "CELL_old.spice CELL" "build/xschem/CELL.spice CELL" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl CELL.txt`
and with a plain diff of their text, the `** sch_path` line aside. Netgen merges parallel devices
and does not compare cparasitic loads; the text diff covers both.

| cell | device lines | Netgen | netlist text |
|---|---|---|---|
| if_gm | 99 | match uniquely | the same lines in another order |
| quad | 8 | match uniquely | the same lines in another order |
| c1 | 4 | match uniquely | identical |
| gm_core (the three above) | 114 | match uniquely | the same lines in another order |
| lo_in | 10 | match uniquely | identical |
| ef_buf | 14 | match uniquely | identical |
| bias | 60 | match uniquely | identical |
| det | 64 | match uniquely | identical |
| test_sw | 27 | match uniquely | identical |
| lvl_shift | 14 | match uniquely | identical |
| decap | 8 | match uniquely | identical |

lo_balun was drawn by hand before and did not change. The planted faults of ef_buf and bias now
patch the drawn sheets (MSINK m=160, MNS w=100u); applied to a copy and netlisted, each changes
only that device's line. The CI runs of 800b187 and c9656ef (the same netlists; two reason texts moved
on if_gm's sheet) gave values.csv equal, figure for figure, to that of the CI run of f395f4d on
both configurations, and caught all four planted faults.

**What the descriptions said that the sheets do not.** Most of it stands in the notes above; the
rest is here.
- c1: the 0.55 nH trap takes the combiner nodes' common-mode impedance at 9.8 GHz from about 50 to
  about 4 ohm (AC run at tt) and stays low at 11 GHz, the 2xLO of the test mode's 5.5 GHz LO.
- lo_in: the tap halves the swing at the bases (0.21 to 0.105 V pk a side), which takes 2xLO at
  RFOUT down by 6.7 dB and 4xLO by 12 dB for 0.4 dB of gain. Its 12.5 ohm source keeps the base
  drive independent of the quad's input capacitance at every corner.
- bias: the keep-alive's detector is MPK, a 1/10 copy of the mirror, against MNK's 3 to 4.7 uA
  from VCAS. Without IREF MPK gives 1 uA, IOK stays low and MSW feeds about 10 uA through RKA into
  VTAIL; with IREF MPK gives 10 uA and the keep-alive is off, so IREF alone sets every current.
  VBQ = 0.5 VCC + 0.14 V + Vbe(quad, 0.375 mA), fitted at tt over 2.35 to 2.65 V with a 3.5 uA base
  load: R1/(R1 + R2 || R3) = 0.788 sets the Vbe weight and R2/(R2 + R3) = 0.253 the slope, so K
  comes from resistor ratios. RCAS carries about 20 uA always, so VCAS (Vgs + Vbe) and VDB need no
  IREF.
- decap: with 1.6 nH in the supply loop, 20 pF on VCC directly is about 1.2 ohm at 5.2 GHz, and
  102 pF through 3.3 ohm (Z0 = sqrt(1.6 nH / 120 pF), about 3.7 ohm) puts the resonance near
  400 MHz at Q about 1.2, at most 1.8 over capacitance +-10 % and resistance +-20 %. DVDD: 4 pF
  directly and 24 pF through 6.7 ohm, about 800 MHz at Q about 1.5.
- lvl_shift: MP2 is twice MP1, so it outruns the always-on MN3 at the weakest crossing; with DVDD
  absent nothing pulls Z up and MN3 holds Y low.

## Layout

**pSD.j at the if_gm tail.** Layout run (if_gm alone): 60 errors. Magic's MOS generator with its own
guard ring and no bottom gate contacts shifts the device down 0.095 um but not the ring, leaving
pSD 0.22 um from the gates (0.30 um needed). Fix: a ptap ring of our own, 0.33 um clear of the
channel.

**Minimum metal area at the resistor heads and vias.** Layout run (if_gm alone): 107 M2.d and 10
M3.d errors. The rsil heads' Metal2 pads (0.104 um2), the gate pads (0.081 um2) and bare
Via2/Via3 stacks (0.084 um2 of Metal3) are below the kit's minimum area where nothing extends
them. Fix: 0.6 um Metal2 stubs on the heads, the gates joined on Metal1, 0.4 x 0.4 um Metal3 pads.

**Unequal loads on the pairs.** Layout runs (if_gm; quad): OUTP had 12.7 fF to VSS against OUTN's
15.0 fF (OUTP ran beside IFP twice, the top collector track had no neighbour), and BP 21.0 fF
against BN's 17.3 fF (BP ran 0.27 um beside the ring grid). Fixes: grounded Metal2 shields over
every horizontal ring of the if_gm array (21.98 / 22.24 fF); in the quad each pair swaps tracks
at the centre line (within 2 %). In c1 a single MIM for C_1 put 0.4 fF more of CN on the common
node than CP, so C_1 became two halves turned opposite ways.

**A base strap stopped short of its via.** `signoff extract` of the first gm_core: two of the
quad's bases on a net of their own, the BP port holding the other two. The Metal2 strap from the
quad's BP pin to the core's edge ended 0.5 um before the via1 that joins it. Fix: the strap runs to
the via's far side on both sides.

**The own wide-metal check saw nothing.** On c1, where lines 0.4 um apart are wide, KLayout's
separation check with shielding on (its default) hid every neighbour when both lines are wide.
Fix: shielding off, and a case of two wide Metal4 lines that must fail.

**A stale cell in the output folder.** Redrawing c1 into a folder that already held c1.mag gave an
empty GDS: `load c1` read the old cell. layout/gm_core.tcl draws every cell in memory and writes
only the GDS, so it meets no such file.

## Benches and tools

**A ground named GND shorted the ground bond wire.** ngspice takes a node named gnd for node 0
everywhere, subcircuit ports included, so every block's GND port was node 0 and the 0.1 nH
downbond carried nothing (a two-resistor deck showed it). Fix: every ground is VSS, the macro's
ground pin too (the architecture's GND), and the benches name the die's ground node GND_DIE.

**An IF switched on as a sine leaked the LO for tens of ns.** Macro run (supply_spur, tt, no
tone): 4.8 and 5.0 GHz at -67 dBm and the LO at -50.5 dBm in the 5-15 ns window, falling to
-68 dBm by 25-35 ns. Cause: a sine switched on at t = 0 into the bench's 100 pF DC blocks leaves a
differential offset of about 1/(w tau) of its amplitude (tau about 10 ns), an if_gm offset that
leaks the LO. A cosine from the same operating point leaves 1/(w tau)^2; ngspice takes the
operating point from a source's value at t = 0, so a PWL in series cancels the cosine there and
lets go in 5 ps. After the fix: LO at -73.8 dBm in the 5-15 ns window, 4.8 GHz at -86.7 dBm.

**The stability kick went into a node of its own.** The bench named the combiner node
xdut.xcore.cn, but a subcircuit's port takes its parent's name (xdut.cn): ngspice made a new node
and reported a singular matrix. Fix: the bench kicks xdut.cn.

**ngspice traps met:** comparison operators inside a `let` expression gave wrong results (a 0/1
flag printed 5.4e-4); if blocks work. A node named `eq` breaks expressions (an operator). A SIN
source written `dc V sin(0 A f)` sits at 0 V in transient. `.meas` cards' results are not vectors
in a later `.control` block: the benches measure in the control block. wrdata may repeat the time
column between groups of vectors; measure/ accepts a repeat only if it equals the first.

**A fresh clone's first `make` failed.** Yosys wrote its log into build/logic before anything had
made that folder. Fix: the logic rule makes the folder first.

**The first headroom deck skipped half the quad without failing.** It named the combiner node
xdut.xcore.cn, which ngspice does not have (a subcircuit's port takes its parent's name, xdut.cn,
as in the stability note above); ngspice printed "RHS invalid" and went on, and the quad's lowest
Vce came from its CP-side devices alone. Fix: tools/headroom.py takes every if_gm and quad
device, with its nodes, from build/benches/hbt_probes.json (no device list typed twice) and fails
on any ngspice error or missing figure. The rerun gave the same figures (quad 0.997 / 0.989 V).

**Test-mode posts failed on a fresh machine.** `signoff sim ... test_mode` ran its readings but the
post stopped on a missing scipy, so no figure came out. Cause: the Python packages had not been
installed on this machine yet (.ci/run installs them; a designer's shell had not). Fix: `make deps`
before the first bench; the readings were kept, and the post was rerun on them.

**A pending row under a stretch row stopped the sign-off.** The noise-figure row is a stretch row,
which signoff prints unmeasured and gates nothing, so its pending row had nothing under it to
fail, and signoff ended FAIL asking for its removal (CI run of commit ffc224f). Fix: the row is
gone; the noise estimate stays an open part of the model's pending item.

**CI took 104 CPU minutes.** CI run of commit 27bd690 (`.ci/run` on a clean clone): 15 min 9 s on
8 cores but 104 CPU minutes, over the 100 that a 2-core machine allows. The extracted core and the
power-up row (six runs, each with 30 ns of LO at the end) had added about 25. Fix: the isolation
bench reads 10 LO periods instead of 20 (on the 72 seeds of the tt CI run and the corner record,
within 0.04 dB on every sample under 40 dB), and the 10 ns power-up ramps end at 150 ns, before
IREF, IF and LO arrive, which the 100 ns ramps run at every corner (their late peaks were 0.006 to
0.012 V under the 100 ns ramps'). CI run of 8e26514: 12 min 51 s, 90.7 CPU minutes.

**The ports' first network could not take a die without a common-mode path.** Test of
measure/ports.py (a known die with no path for the IF common mode): the first cut built the network
as Z = V I^-1, which that die has no finite value of. Fix: S is taken from the incident and
reflected waves, S = (V - z0 I)(V + z0 I)^-1, which needs no impedance matrix.

**Three readers of ngspice's table files.** measure/waves.py (transients), measure/ports.py (AC
sweeps) and model/blocks.py each parsed wrdata files with their own checks. Fix: one reader,
measure.waves.read_table, which the three use; its checks (missing file, too few rows, a word that is
not a number, a short row, a value that is not finite) are the ones the tests already held.

**The model added 28 CPU minutes to CI.** CI run of 528580e (`.ci/run` on a clean clone): 23 min 40 s
on 8 cores and 113 CPU minutes, from 12 min 14 s and 85.4 at 8efc65b. The model bench takes 4 to 6
minutes a corner (its block runs about 3 minutes, the conversion deck beside them the rest), and its
planted fault reruns it at every corner; the follower's RF run was cut to 14 periods and seven
amplitudes and the switching run to 3 ns of settling and two LO periods (s1 within 0.02 % of its
value after 5 ns). The issue's bound, 30 minutes on 8 cores, holds; the 100 CPU minutes that a
2-core machine allows in 50 minutes do not, and are not a row.

**dvdd_absent spent over 100 s a corner on a leakage reading (design review S5).** CI gave it 612 s
over the three corners. Cause: the IF and LO ran from the start through all three tester levels, and
the 4.9 GHz LO holds the steps at a few ps for the whole 30 ns. Fix: the three levels run with the IF
and LO off, in steps of up to 100 ps; the IF and LO then start at 30 ns with TEST still at VCC and
are read from 33 to 38 ns. Runs of `signoff sim signoff/tabard_upmix.toml dvdd_absent --corner C`,
at most two side by side, wall time from `time`:

| corner | before, at 5c0d58b | wall | after, at 56da887 | wall |
|---|---|---|---|---|
| tt | 0.0470 uA | 113.6 s | 0.0326 uA | 45.3 s |
| slow_cold | 0.0545 uA | 230.8 s | 0.0438 uA | 88.9 s |
| fast_hot | 0.0343 uA | 111.5 s | 0.0207 uA | 43.0 s |

Neither figure is TEST's DC leak. Scratch copies of the tt deck show what they hold. Each tester
step leaves a tail with a time constant of about 1 ns, which reads 5.5 and 9.5 nA in the 1.0 V and
VCC windows. With the IF and LO on, the supplies' bounce drives about 5 uA pk of 5.2, 9.8 and 19.6
GHz into TEST, and the trapezoidal mean of that current reads 20 to 45 nA, whatever the window's
start. A 20 fF capacitor on TEST, split off through its own 0 V source, averaged 8 nA where its
charge gives -0.07 nA, so this part is the integration's error and not a current. With 50 ns at each
level and no signals, the steady leak at 0 V, 1.0 V and VCC is -0.010, 0.001 and 0.009 nA at tt,
under 0.0001 nA at slow_cold, and -1.85, 0.10 and 1.84 nA at fast_hot. It is largest at VCC, or as
large at 0 V, so the IF and LO run at VCC. The short bench still catches a real leak. Planted in
scratch copies of the tt run, 1 Mohm from TEST to VSS reads 2.68 uA, and 2 Mohm from TEST to VCC
reads 1.32 uA, at the 0 V level only. S1 held closed reads 21 mA at 0 V but only 0.26 uA at VCC, so
all three levels stay in the bench.

**CI over its 160 CPU minutes on an unchanged circuit.** CI runs of 800b187 and c9656ef, half an
hour apart, on the same netlists and giving the same values.csv: 30 min 36 s and 152.0 CPU minutes,
then 32 min 51 s and 163.9. The same decks ran, and most took longer the second time (conversion
25 %, isolation 16 %, powerup 14 %, model 4 %; power and stability the same), their sum 8204 s
against 8865 s, so the cause is the machine's speed from run to run, not the work. Two later runs, of
0d4a394 (records only) and 42f5301 (an import in measure/ports.py), took 32 min 57 s and 163.2,
then 34 min 33 s and 174.2 CPU minutes (bench sum 9432 s), each with the same values.csv. The budget of
the architecture (at most 160 CPU minutes, design review Q5) had 0.3 CPU minutes of margin at
f395f4d, inside that spread. Not fixed here: this issue changed no bench, and the figures had to
stay the same. The combiner trim and the clamp, which add rows, must first free CPU time; the
item stands in signoff/pending (ci_cpu_budget). The CI run of 337c515 (the dropout fix) took
50 min 45 s and 254.8 CPU minutes, its benches 13899 s against 8865 s at c9656ef. Every bench was
slower, logic_flow too (56 s against 43 s), which no circuit reaches. Run alone at tt, one after the
other, the power bench took 67 s with the new bias and 72 s with the old, and vce_safety 155 s and
151 s side by side, against 57 s and about 144 s inside the earlier CI runs, so the machine itself
ran slower. The CI run of 1f31ef4, with the same netlists, took 37 min 05 s and 183.4 CPU minutes
two hours later (benches 9904 s, logic_flow 43 s) and gave the same values.csv. The dropout case
adds four runs of about a minute each alone.
