# tabard-upmix

A 5.2 GHz double-balanced upconversion mixer for the transmit path of a 5 GHz radio, a hard macro
on IHP SG13G2: a 300 MHz IF times a 4.9 GHz LO gives 5.2 GHz into 50 ohm, at 0 dB conversion gain
or better. Its defining part is the LC current combiner: two shunt inductors L_S and one series
capacitor C_1, resonant at w_R = 1/sqrt(2 L_S C_1) with the node capacitance, fold the Gilbert
quad's differential current into one single-ended node with current doubling and an output
resistance of R_P/2 (R_P = Q w_R L_S). A test mode lets a production tester that supplies the IF
and LO but measures only DC screen the RF gain through one analog pin.

It comes as two top levels. tabard_upmix (`spice/tabard_upmix.spice`) takes the LO differentially
from 100 ohm, and the specification's locked rows judge it. tabard_upmix_se
(`spice/tabard_upmix_se.spice`) takes it single-ended from 50 ohm, through an on-chip lumped
balun (lo_balun, a third-order LC lattice) with its own LO ground, LO_GND. Every other block is
shared, and project rows hold the single-ended macro to the same limits.

The signal core is drawn: the IF transconductor, the Gilbert quad and C_1 form one layout cell,
gm_core (`layout/gm_core.tcl`, about 110 x 119 um), which is DRC and LVS clean and is simulated
extracted, with the inductor models attached, in every bench of the macro. The other blocks are
transistor-level schematics with estimated wire loads; the test-mode logic goes through the stock
OpenROAD flow. A numpy, scipy and scikit-rf model built from block runs at each corner predicts the
gain, OIP3, OP1dB and a noise-figure estimate. The datasheet, with the test-mode procedure for a
production tester, is doc/datasheet.md. What is not met or not built stands in `signoff/pending`.

![gm_core, the drawn core](doc/gm_core_layout.png)

```
        VCC (2.5 V, bond wire)                                  DVDD (1.2 V, bond wire)
          |                                                       |
 LOP/LON -+-[lo_in: 100R term, tap, C_c, feeds from VBQ]--+        |  RST_N TEST_EN TEST_SEL TEST_CAL
          |                                              v        |    |      |       |       |
 IFP/IFN -[if_gm: 100R term, npn pairs, rsil Re]->[quad]->[combiner L_S, C_1, L_S]->[ef_buf, 27R]-> RFOUT
          |      ^ VBIF   ^ VTAIL (sg13_lv tail)           |  CN    |CM: 0.55 nH 2xLO trap
          |  [gm_core: if_gm, quad, C_1 drawn as one cell]
 IREF ->[bias: mirror tree, start-up]--VBQ--VSINK--VDB--IREP  +->[det: detector, reference, follower]--+
                                                                                                      v
          [tm_ctrl (sg13g2 cells, DVDD)]->[lvl_shift x4]->[test_sw (break-before-make)]-----------> TEST

 tabard_upmix_se: LO (50 ohm) -[lo_balun: tees L1 C1 L3 and C2 L2 C3, shunt arms to LO_GND]-> LOP/LON of lo_in
```

## Pins
| pin | kind | level |
|---|---|---|
| VCC, VSS | supply | 2.35-2.65 V; VSS is the architecture's GND pin (no node is named gnd: ngspice takes that name for node 0) |
| DVDD | supply | 1.08-1.32 V, logic only; may be absent while VCC is up (test stays off) |
| IFP, IFN | in | 100 ohm differential, -30 dBm available, through external DC blocks (>= 100 pF) |
| LOP, LON | in | tabard_upmix: 100 ohm differential, 0 dBm available, pads at 0 V DC |
| LO, LO_GND | in, ground | tabard_upmix_se, in place of LOP and LON: 50 ohm single-ended, 0 dBm available, pad at 0 V DC; LO_GND the LO's own ground, its own bonds, not joined to VSS on the die |
| RFOUT | out | into 50 ohm through an external DC block (>= 20 pF); DC about VCC - 0.87 V |
| IREF | in | 100 uA into the chip |
| TEST | analog out | off: high impedance; detector, reference or follower-offset reading (a voltage); the tail replica (a current into a pin held at 1.0 V) |
| RST_N, TEST_EN, TEST_SEL, TEST_CAL | in | 1.2 V CMOS; TEST_CAL is added to the architecture's pins so that the tester can read the reference branch (doc/interfaces.md) |

## Results
Every figure below is from one run unless it names another: the CI run of commit 337c515 (`.ci/run`
on a clean clone with an empty HOME, 26 Dec 2026: 50 min 45 s on 8 cores, 254.8 CPU minutes, the
two configurations side by side). That is far over the budget of at most 160 CPU minutes and
35 minutes on 8 cores (`signoff/pending`, ci_cpu_budget). Every bench took longer than in the
earlier CI runs, logic_flow too (56 s against 43 s), which no circuit reaches. The CI run of
1f31ef4 (size reasons on the bias sheet and documents only, the same netlists), on a fresh clone
two hours later, gave the same values.csv figure for figure in 37 min 05 s and 183.4 CPU minutes,
its benches summing 9904 s and logic_flow 43 s. The dropout case adds four runs of about a minute
each. The test-mode benches run on Sparse and the model bench holds the combiner's switching
run. In every bench of both macros gm_core (if_gm, the quad and C_1) is
simulated **extracted** from its drawn layout, with the inductor models attached, and the other
blocks from their schematics; signoff labels these rows "met on the schematic", since most cells
are not drawn. The model's rows come from its benches in the same run: block runs of the same
netlists at each corner, and the macro's own conversion gain beside them (doc/datasheet.md
describes the model). Corners: tt 2.5 V 27 C; slow_cold ss 2.35 V -40 C; fast_hot ff 2.65 V 85 C.
Verdicts: SIGNOFF PASS for gm_core and SIGNOFF PASS for the macros' configuration (36 of 36 spec
items), with every row met and the four planted faults caught (the layout's in gm_core; a circuit
slip on the power row, the logic's and the model's in the macros' configuration). The bias changed
in this commit (design notes, the VCC dropout). The figures that moved from the CI run of c9656ef
are the peak Vce in transient (1.238 to 1.243 V before), the power-up rows, the supply spur at
slow_cold (-57.4 dBc before, within the transient's spread, design notes) and the last digit of a
few others.

| row | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| conversion gain, 300 MHz IF to 5.2 GHz into 50 ohm | >= 0 dB | 7.74 dB | 6.69 dB | 4.76 dB | gm_core extracted |
| gm_core alone: IF to CN at 5.2 GHz, ind_q10, lo_in and ef_buf around it (signoff/gm_core.toml) | >= 4.9 dB | 12.33 dB | 11.98 dB | 8.57 dB | gm_core extracted; DRC 0, LVS match |
| LO-RF isolation, worst of 24 mismatch seeds (tt) | >= 30 dB | 35.29 dB (median 44.8 dB) | | | gm_core extracted |
| 2xLO at RFOUT (project row, design review R1) | <= -10 dBc | -24.6 dBc | -29.8 dBc | -16.7 dBc | gm_core extracted |
| image (4.6 GHz) at RFOUT, printed (R2) | none | -8.8 dBc | -3.9 dBc | -8.8 dBc | gm_core extracted |
| supply spur, 10 mV at 100 MHz on VCC | <= -40 dBc | -57.7 dBc | -56.9 dBc | -62.3 dBc | gm_core extracted |
| test-mode gain estimate error | <= 1.5 dB | 0.00 dB (the calibration's corner) | 0.17 dB | 0.38 dB | gm_core extracted |
| test-mode readings' residual drift (project row, P4) | <= 2 % | 0.28 % | 0.54 % | 0.39 % | gm_core extracted |
| peak npn13G2 Vce in transient at VCC 2.65 V (83 devices read) | <= 1.5 V | 1.255 V | 1.254 V | 1.266 V | gm_core extracted |
| peak Vce on 10 ns / 100 ns VCC ramps to 2.65 V (project row) | <= 1.5 V | 1.365 / 1.215 V | 1.380 / 1.161 V | 1.366 / 1.244 V | gm_core extracted |
| peak Vce after VCC at 2.65 V drops out for 0.5 us and returns in 10 ns, IREF present (project rows; fast devices at -40 C: 1.352 V) | <= 1.5 V | 1.364 V | 1.416 V | 1.365 V | gm_core extracted |
| power at typical, test off | <= 40 mW | 30.57 mW | | | gm_core extracted |
| output stability, envelope 3 ns after a kick | <= 0.1 | 0.0071 | 0.0062 | 0.0076 | gm_core extracted |
| TEST leakage with DVDD absent, VCC 2.65 V (project row) | <= 1 uA | 0.034 uA | 0.043 uA | 0.020 uA | gm_core extracted |
| test mode entered and left in vce_safety (project row) | 1 | 1 | 1 | 1 | gm_core extracted |
| test-mode logic: Icarus bench, reset, flow setup / hold slack, violations | 0, 0, >= 0, >= 0, 0 | 0, 0, 5.355 ns, 4.134 ns, 0 | | | gates, stock flow |
| OIP3 at -30 dBm a tone | >= -2 dBm | 12.88 dBm | 11.56 dBm | 10.32 dBm | model |
| model gain against the transistors' (model 8.00 / 7.04 / 4.78 dB) | <= 0.5 dB | 0.26 dB | 0.35 dB | 0.02 dB | model against gm_core extracted |
| OIP3 at -20 / -15 dBm a tone, printed | none | 10.37 / 7.34 dBm | 7.65 / 4.33 dBm | 9.84 / 8.81 dBm | model |
| OP1dB, printed | none | -1.57 dBm | -3.75 dBm | -1.67 dBm | model |
| DSB noise figure (stretch; an estimate from .noise with the quad held switched) | <= 15 dB | 13.55 dB | 12.01 dB | 14.83 dB | model |

The single-ended LO macro, tabard_upmix_se, in the same run (project rows at the specification's
limits, and the budgets of its LO path; LO 0 dBm available from 50 ohm):

| row | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| conversion gain, 300 MHz IF to 5.2 GHz into 50 ohm | >= 0 dB | 7.57 dB | 6.51 dB | 4.64 dB | gm_core extracted |
| LO-RF isolation, worst of 24 mismatch seeds (tt) | >= 30 dB | 34.24 dB (median 41.9 dB) | | | gm_core extracted |
| LO at RFOUT below the LO's available power, no mismatch, IF on (Q1) | >= 40 dB | 46.6 dB | 45.4 dB | 48.4 dB | gm_core extracted |
| 2xLO at RFOUT | <= -10 dBc | -25.9 dBc | -30.4 dBc | -18.0 dBc | gm_core extracted |
| LO return loss at 4.9 GHz, the quad switching | >= 10 dB | 23.5 dB | 29.6 dB | 17.9 dB | gm_core extracted |
| 4.9 GHz on the die's VSS against the board (Q1) | <= 5 mV pk | 0.90 mV | 1.01 mV | 0.99 mV | gm_core extracted |
| common-mode LO at the quad's bases (Q2) | <= 3 mV pk | 1.64 mV | 1.44 mV | 1.64 mV | gm_core extracted |
| LO imbalance / phase error at the quad's bases (Q2) | <= 0.5 dB / 5 deg | 0.28 dB / 0.60 deg | 0.25 dB / 0.35 deg | 0.31 dB / 0.25 deg | gm_core extracted |
| test-mode gain estimate error, its own calibration at typical | <= 1.5 dB | 0.00 dB (the calibration's corner) | 0.17 dB | 0.37 dB | gm_core extracted |
| test-mode readings' residual drift | <= 2 % | 0.29 % | 0.50 % | 0.39 % | gm_core extracted |
| peak npn13G2 Vce in transient at VCC 2.65 V, test mode entered and left | <= 1.5 V | 1.255 V | 1.254 V | 1.266 V | gm_core extracted |
| model gain against the transistors' (model 7.86 / 6.94 / 4.59 dB) | <= 0.5 dB | 0.29 dB | 0.44 dB | 0.05 dB | model against gm_core extracted |

CI's cost by bench in that run (wall seconds of its runs, summed over corners and samples, which
run side by side): test_mode 2838, se_test_mode 2183, model 1519, isolation 1509, powerup 1167
(four of its ten runs the dropout), se_isolation 1077, vce_safety 776, se_vce_safety 615, se_model
523, conversion 425, supply_spur 357, se_conversion 296, dvdd_absent 290, stability 148, power 120,
logic_flow 56; gm_core's configuration 264 more. The planted faults' reruns took 833 s. The same
benches summed 8865 s in the run of c9656ef against 13899 s here.

Recorded runs outside CI, each named in its document with its command and commit (gm_core
extracted, the other cells schematic):

- `make test-mode-mismatch` at c3f846e: the test-mode error of both macros on the 24 fixed seeds
  of the isolation row at tt, every seed run: 0.267 dB worst on tabard_upmix and 0.292 dB on
  tabard_upmix_se (doc/mismatch.md). The estimator before it divided by the detector's own drop
  gave 2.41 dB on one seed (003ec52): design review R3, doc/design-notes.md.
- `make isolation-corners` at 003ec52: the 24 seeds at slow_cold, 32.17 dB worst (the
  architecture's 33 dB budget is missed on 4 seeds), and at fast_hot, 38.14 dB (doc/mismatch.md;
  this run read 20 LO periods, CI's bench now reads 10).
- `make crossings` at 003ec52 (test_mode at 8258487, and at 02363dd for ff_hot_2v35 and
  rc_wcs_ff_hot_2v65): every row met at nine crossings of process, passives, supply and
  temperature; the lowest gain is 3.76 dB (resistors and capacitors wcs against fast, hot devices),
  the largest test-mode error 0.75 dB. doc/crossings.md.
- `make crossings CROSSINGS=tt_cap_wcs,tt_cap_bcs BENCHES=se_test_mode` at 8587c62: the
  single-ended macro's test mode at the two capacitance crossings, errors of 0.003 and 0.15 dB
  with its own calibration, readings settled to 0.55 % (doc/crossings.md).
- `make powerup` at c7cc018: the power-up rows' ten runs (10 ns and 100 ns ramps, a 0.5 us VCC
  dropout at the three corners and at fast_hot's devices at -40 C), with the device and time of
  each peak (doc/crossings.md).
- `make slow-powerup` at c7cc018: a 20 us VCC ramp with IREF present ends with the bias in its
  working state at every corner (VBQ 2.21 to 2.24 V, VCC current 11.8 to 12.6 mA); design notes.
- `make two-tone` at 5122385: both macros' OIP3 at -25, -20 and -15 dBm a tone at the three
  corners, beside the model's at the same drive (doc/characterisation.md). At tt the differential
  macro reads 11.6, 10.5 and 7.5 dBm, and the model agrees within 1 dB everywhere (0.76 dB at worst
  on tabard_upmix, 0.96 dB on tabard_upmix_se). OP1dB at tt is -1.9 dBm (the model's -1.6 dBm).
- `make sparams` and `make operating-range` at 1893f86: the IF and RF return losses at the three
  corners, Touchstone files in build/sparams/, and the drive that keeps every npn13G2 under 1.5 V at
  fast_hot and 2.65 V (IF up to -13 dBm, LO up to +6 dBm); doc/characterisation.md.
- `make gain-frequency`, `gain-lo-power`, `spectrum` and `test-mode-plot` (runs at de627b1, 6eb2ab9
  and af5b484): the datasheet's curves, doc/characterisation.md.
- `make lo-balun` at 8174bb4: the single-ended macro's balance at the quad's bases and LO return
  loss from 4.4 to 5.6 GHz at the three corners, large-signal (doc/characterisation.md,
  doc/lo_balun.png). Within 0.44 dB and 16 dB everywhere; the phase error reaches -6.4 degrees at
  the sweep's ends.

Operating point of design review DR9 (`make headroom` at 8e26514, tools/headroom.py, on the
schematic, 2.35 V, -40 C, ss, both resistor corners): if_gm Vce >= 0.758 V, Vbc <= 0.091 V, tail
Vds >= 0.502 V, quad Vce >= 0.989 V. What is not met or not built is in `signoff/pending`; the
design review's findings and the runs that cover them are in doc/design_review.rst, the failures
met on the way in doc/design-notes.md.

## Test mode
The tester sets RST_N and TEST_EN high and reads TEST (1 Mohm // 50 pF) with the LO on: the
detector (TEST_SEL 0, TEST_CAL 0) with the IF off and then on, at LO 4.9 GHz and again at 5.5 GHz;
the reference branch (TEST_SEL 0, TEST_CAL 1) and the follower's offset (TEST_SEL 1, TEST_CAL 1).
TEST_SEL 1, TEST_CAL 0 puts the 1:10 tail replica current on TEST, a bias screen. The estimate
(`measure/testmode.py`, with its equations) divides each IF-on minus IF-off change by the
detector's own IF-off drop (offset minus IF-off reading), applies the square law at the tester's
temperature, separates the 5.2 GHz term from the images with the two LO frequencies, and adds one
calibration constant fixed at typical (`measure/test_mode_calibration.json`, made by
`python3 -m measure.calibrate_test_mode` from the typical run and commit it names; it refuses
readings that have not settled). The reference branch's reading is a bias screen: it is not
divided by, since its devices are not the detector's and their mismatch moved the estimate by up
to 2.4 dB on fixed-seed samples (doc/mismatch.md). A tester waits as long as it likes; the bench
reads each state for 20 ns (IF off) or 30 ns (IF on) and prints each reading's residual drift,
which a project row holds under 2 % of the change it measures.

The single-ended LO macro runs the same procedure (benches/se_test_mode.sp, which shares its runs
with benches/test_mode.sp through benches/test_mode_procedure.spice) with its own constant,
`measure/test_mode_calibration_se.json`, made by `python3 -m measure.calibrate_test_mode --bench
se_test_mode` from its typical run. The rows se_test_mode_error and se_test_mode_settling hold it
to the same limits; its figures and their runs are in doc/datasheet.md.

## Building and testing
Tools the project needs, on PATH: `signoff` (the project's sign-off: `signoff run
signoff/tabard_upmix.toml`; its last line is the verdict, and only SIGNOFF PASS is signed off),
ngspice 45, xschem, Magic (the drawn core), Yosys (with read_slang), Icarus Verilog,
OpenROAD-flow-scripts ($FLOW_HOME), python3; the IHP SG13G2 kit in $PDK_ROOT. Python packages,
KLayout's module for the own layout rules among them: `requirements.txt`.

    make          netlists of every schematic, the drawn core's GDS and its extraction (signoff extract),
                  the logic's gates and their SPICE, bench probes
    make sim      the main job: the conversion bench at typical, printing its figures
    make test     the test command, which CI runs (.ci/run installs what it uses, then calls it):
                  the Python tests, the own layout rules, the open items of signoff/pending, then
                  `signoff run` on every configuration in signoff/, side by side
    make layout   the drawn core alone (layout/gm_core.tcl in Magic, build/layout/gm_core.gds)
    make rules    the project's own LU.b and wide-metal checks on the drawn core (tools/rules/)
    make flow     the logic through the stock OpenROAD flow alone
    make headroom design review DR9's operating point at 2.35 V, -40 C, both resistor corners
    make crossings, isolation-corners, powerup, test-mode-mismatch
                  recorded runs outside CI (tools/records.py), written into doc/crossings.md and
                  doc/mismatch.md with the command and commit of each run
    make two-tone, sparams, operating-range, gain-frequency, gain-lo-power, lo-balun, spectrum, test-mode-plot
                  the datasheet's recorded runs (tools/two_tone.py, tools/rf_ports.py,
                  tools/characterise.py), written into doc/characterisation.md and its plots
    make slow-powerup
                  the bias's start-up on a 20 us VCC ramp at the three corners, figures printed

## Layout of the repository
| folder | what |
|---|---|
| xschem/ | every cell's schematic NAME.sch and symbol NAME.sym, drawn by hand with wires and the reason for each size beside its device: the leaf cells, gm_core (the drawn core over if_gm, quad and c1) and lo_balun (the single-ended macro's balun capacitors) |
| layout/ | the drawn core in Magic Tcl: gm_core.tcl places and routes if_gm.tcl, quad.tcl and c1.tcl |
| spice/ | hand-written levels: ind_q10 (a lumped inductor, Q 10 at 5.2 GHz: L_S, the 2xLO trap and the balun's inductors), upmix_core, tabard_upmix (the macro), tabard_upmix_se (the single-ended LO macro) |
| rtl/, logic/ | tm_ctrl in SystemVerilog, its synthesis, its self-checking Icarus bench, its OpenROAD flow and timing script |
| benches/ | the ngspice decks, the board around the die (board.spice, with both macros' LO) and the shared rigs (rig.spice, rig_se.spice) |
| measure/ | figures from the benches' output (numpy FFT, envelope, peak Vce, power, the test-mode estimate, the ports' S-parameters), with tests in tests/ |
| model/ | the error-and-noise model: its block decks (model/decks/), their runs and reading (blocks.py), the equations (mixer.py), the benches' commands (`python3 -m model`, and `python3 -m model single_ended` for the single-ended macro's gain) |
| tools/ | xschem netlisting, the gate-to-SPICE script, the macro's HBT probes, the own layout rules, the DR9 headroom run, the balun's fit (lo_balun_fit.py), the recorded runs, the layout picture, the bench timer |
| signoff/ | the two sign-off configurations (the macro, kind models; gm_core, kind analog), the locked limits' copy, the pending list |
| records/ | the configurations of the recorded runs (the crossings as corners, test mode under mismatch, the two-tone, the ports, the characterisation sweeps, the slow power-up) |
| tests/ | the Python tests; cases/ (the own rules' cases, written at test time), faults/ (the planted faults' patches) |
| doc/ | the datasheet, interfaces, design notes, the design review's table, the crossings, mismatch and characterisation records, the plots and the drawn core's picture |

## Notes on the schematics
MOS junction areas: the kit's MOS subcircuits (sg13_lv_* and sg13_hv_*) compute as, ad, ps and pd
from w and ng, with the kit's diffusion lengths, whenever a schematic gives none; the leaf cells
rely on that and give none, so every MOS carries its junctions. The blocks that are not drawn carry
estimated wire loads (cparasitic on the named nets, each with its reason); gm_core's come from its
extraction. Matched repeated devices are xschem instance arrays whose elements keep one instance
each in the netlist (`Q[1..47..2]` gives XQ1, XQ3 ... XQ47), because the kit draws mismatch per
instance, in the order of the netlist.
