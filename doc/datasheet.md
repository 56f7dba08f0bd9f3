# tabard-upmix datasheet

tabard-upmix is a 5.2 GHz double-balanced upconversion mixer for the transmit path of a 5 GHz
radio, delivered as a hard macro on IHP SG13G2. A 300 MHz IF drives an emitter-degenerated npn13G2
pair, a Gilbert quad switches its current at a 4.9 GHz LO, and an LC current combiner (two shunt
L_S, one series C_1) folds the quad's differential current into one single-ended node with current
doubling. An npn13G2 emitter follower drives that node onto the RF pad, into 50 ohm. A test mode
lets a production tester that supplies the IF and LO but reads only DC estimate the conversion gain
from one analog pin.

The IF transconductor, the quad and C_1 are drawn as one cell, gm_core (110 x 119 um), DRC and LVS
clean. Every transistor figure below simulates gm_core from its extraction, with the inductor
models attached, and the other blocks from their schematics. The two L_S and the 2xLO trap are
lumped inductors with a Q of 10 at 5.2 GHz, outside the drawn core.

![gm_core, the drawn core](gm_core_layout.png)

## Where the figures come from
We name each figure's run and view in the tables. The runs are:

- **CI**: `.ci/run` on a clean clone of commit 337c515, which runs `signoff run` on both
  configurations (26 Dec 2026, SIGNOFF PASS on both). The macro's benches run at the three corners
  below.
- **model**: the model bench of the same CI run (`python3 -m model`, signoff's bench `model`). The
  model takes its parameters from block runs of the same netlist at the same corner and is
  described below. Its figures are the model's, except the macro's own conversion gain, which the
  same bench simulates on the transistors for the comparison.
- **records**: runs outside CI through `signoff sim`, each with its command and commit in
  doc/characterisation.md, doc/crossings.md or doc/mismatch.md.

| corner | process | VCC | temperature | resistors, capacitors, HBTs |
|---|---|---|---|---|
| tt | tt | 2.5 V | 27 C | typical |
| slow_cold | ss | 2.35 V | -40 C | wcs |
| fast_hot | ff | 2.65 V | 85 C | bcs |

## Pins
| pin | kind | description |
|---|---|---|
| VCC | supply | 2.35 to 2.65 V, the analog supply |
| VSS | supply | ground |
| DVDD | supply | 1.08 to 1.32 V, the test-mode logic only; may be absent while VCC is up (test mode stays off) |
| IFP, IFN | in | the IF, 100 ohm differential, through external DC blocks of at least 100 pF; on-chip 100 ohm termination |
| LOP, LON | in | the LO, 100 ohm differential, pads at 0 V DC; on-chip 100 ohm termination and AC coupling |
| RFOUT | out | the RF output, into 50 ohm through an external DC block of at least 20 pF; DC about VCC - 0.86 V |
| IREF | in | 100 uA reference current into the chip |
| TEST | analog out | test off: high impedance; test on: a detector or reference voltage, or the tail replica current |
| RST_N, TEST_EN, TEST_SEL, TEST_CAL | in | 1.2 V CMOS test-mode controls; RST_N low or DVDD absent turns the test mode off |

## Operating conditions
| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VCC | 2.35 | 2.5 | 2.65 | V | through a 1.5 nH bond wire in every bench |
| VCC rise time, from 0 V | 10 | | | ns | also after a dropout (power-up, below) |
| DVDD | 1.08 | 1.2 | 1.32 | V | |
| temperature | -40 | 27 | 85 | C | |
| IREF | | 100 | | uA | |
| IF frequency | | 300 | | MHz | |
| LO frequency | | 4.9 | | GHz | |
| IF available power | | -30 | -13 | dBm | the device-safety limit is shown at -30 dBm at every corner. At -13 dBm it holds at fast_hot and fails at typical process, 27 C, 2.65 V (operating range, below) |
| LO available power | -6 | 0 | +3 | dBm | gain within 2.9 dB of its 0 dBm value at tt, slow_cold and fast_hot. At slow process, 2.35 V and 85 C it falls more than 2.9 dB, and below 0 dB at -6 dBm. At +6 dBm 2xLO reaches -9.0 dBc at fast_hot, over the project row's -10 dBc |

**Operating range.** The device-safety limit (no npn13G2 above 1.5 V peak collector-emitter voltage
in transient at VCC 2.65 V) holds with margin at the specification's drive, -30 dBm IF and 0 dBm LO,
at every corner (CI, extracted). We ran the device-safety bench at fast_hot and 2.65 V with the
drive raised (`make operating-range` at 1893f86, records, extracted). With the IF at -10 dBm the
quad devices on CN reach 1.61 V whatever the LO from 0 to +6 dBm, because CN then swings about
0.43 V either side of VCC while the LO pulls the quad's emitters down. At fast_hot the range that
holds is the IF at -13 dBm or less with the LO at up to +6 dBm (1.497 V at +6 dBm LO, 1.490 V at
0 dBm LO: little margin), and the architecture's 1.45 V budget needs the IF at -16 dBm or less
(1.403 V, LO 0 dBm). The gain is lowest at fast_hot (4.76 dB against 7.74 dB at tt, CI, extracted),
and CN's swing grows with it: at typical process and 27 C the IF at -13 dBm takes the quad devices
on CN above 1.5 V.

**Power-up.** VCC may rise from 0 V in 10 ns or more, before or after IREF, and it may drop out and
come back. The bias's start-up does not depend on what an earlier power-up left on its nodes. CI
holds the device-safety limit on 10 ns and 100 ns ramps and after a 0.5 us dropout with a 10 ns
return at the three corners, and after the same dropout with fast devices at -40 C (figures in the
table below). Dropouts of 0.2 and 2 us were run at slow_cold only, and read 1.398 and 1.406 V
(design notes). A 5 ns ramp takes the quad to 1.625 V at slow_cold (a run of the power-up bench at
c7cc018), so 10 ns is the fastest ramp. All of these are transistor runs with gm_core extracted.

## Electrical characteristics
VCC, temperature and process as the corner; IF 300 MHz at -30 dBm available from 100 ohm
differential; LO 4.9 GHz at 0 dBm available from 100 ohm differential; RFOUT into 50 ohm; test off.
Min and max are taken over the three corners and typ is tt. "Extracted" means gm_core extracted and
the other cells schematic.

| parameter | min | typ | max | unit | run | view |
|---|---|---|---|---|---|---|
| conversion gain at 5.2 GHz | 4.76 | 7.74 | 7.74 | dB | CI | transistors, extracted |
| conversion gain, model | 4.78 | 8.00 | 8.00 | dB | model | model |
| model less transistors, magnitude | 0.02 | 0.26 | 0.35 | dB | model | model against transistors |
| RF 3 dB band (LO moved, IF 300 MHz) | | 5.0 to 5.5 | | GHz | records (`make gain-frequency`) | transistors, extracted |
| OIP3 at -30 dBm a tone | 10.32 | 12.88 | 12.88 | dBm | model | model |
| OP1dB | -3.75 | -1.57 | -1.57 | dBm | model | model |
| DSB noise figure (estimate from .noise) | 12.01 | 13.55 | 14.83 | dB | model | model |
| LO-RF isolation, worst of 24 mismatch seeds | 32.17 | 35.29 | 38.14 | dB | CI (tt); records (`make isolation-corners`, slow_cold and fast_hot) | transistors, extracted |
| LO at RFOUT, no mismatch | -78.7 | -74.3 | -70.1 | dBm | records (`make gain-frequency`) | transistors, extracted |
| image (4.6 GHz) at RFOUT | -8.8 | -8.8 | -3.9 | dBc | CI | transistors, extracted |
| 2xLO (9.8 GHz) at RFOUT | -29.8 | -24.6 | -16.7 | dBc | CI | transistors, extracted |
| 4xLO (19.6 GHz) at RFOUT | -18.4 | -18.4 | -15.9 | dBc | CI | transistors, extracted |
| supply spur, 10 mV at 100 MHz on VCC, worst of 4.8 to 5.3 GHz | -62.3 | -57.7 | -56.9 | dBc | CI | transistors, extracted |
| IF return loss at 300 MHz, at the pads | 26.7 | 35.4 | 35.4 | dB | records (`make sparams`) | transistors, extracted |
| RF return loss at 5.2 GHz, at the pad | 10.0 | 13.2 | 16.2 | dB | records (`make sparams`) | transistors, extracted |
| power, test off | | 30.57 | | mW | CI (tt only) | transistors, extracted |
| test-mode estimate error, magnitude | 0.00 | 0.00 | 0.38 | dB | CI | transistors, extracted |
| peak npn13G2 Vce in transient, VCC 2.65 V | 1.254 | 1.255 | 1.266 | V | CI | transistors, extracted |
| peak npn13G2 Vce, 10 ns VCC ramp to 2.65 V | 1.365 | 1.365 | 1.380 | V | CI | transistors, extracted |
| peak npn13G2 Vce, 100 ns VCC ramp to 2.65 V | 1.161 | 1.215 | 1.244 | V | CI | transistors, extracted |
| peak npn13G2 Vce, VCC at 2.65 V off for 0.5 us and back in 10 ns | 1.364 | 1.364 | 1.416 | V | CI | transistors, extracted |
| output stability, envelope 3 ns after a kick | 0.0062 | 0.0071 | 0.0076 | | CI | transistors, extracted |
| TEST leakage, DVDD absent, VCC 2.65 V | 0.020 | 0.034 | 0.043 | uA | CI | transistors, extracted |
| combiner centre | 5.012 | 5.226 | 5.473 | GHz | model | model |

The specification's rows are met at every corner: conversion gain at least 0 dB, isolation at least
30 dB, supply spur at most -40 dBc, test-mode error at most 1.5 dB, peak Vce at most 1.5 V, OIP3 at
least -2 dBm, power at most 40 mW, and the model within 0.5 dB of the transistors; the stretch noise
figure is at most 15 dB. The architecture's budgets are missed in four places while the rows hold:
isolation 33 dB at slow_cold (32.17 dB), supply spur -60 dBc (-56.9 dBc), 2xLO -20 dBc at
fast_hot (-16.7 dBc) and the detector's 1.2 V test-off Vce (1.239 V at fast_hot).

## Curves
Conversion gain across RF frequency, with the LO moved and the IF held at 300 MHz (records,
extracted). The corners' centres move with the combiner's capacitance, from 5.0 GHz (slow_cold) to
5.5 GHz (fast_hot), and the 5.2 GHz gain stays above 4.7 dB.

![Conversion gain across RF frequency](gain_vs_rf_frequency.png)

Conversion gain against LO available power, -6 to +6 dBm as the reference paper reports it, at
tt, slow_cold and fast_hot (records, extracted). At these three corners the gain rises by 0.3 to
0.6 dB from 0 to +6 dBm, and at -6 dBm it is 2.7 to 2.8 dB under its 0 dBm value.

![Conversion gain against LO power](gain_vs_lo_power.png)

The RFOUT spectrum at tt, every line of the conversion bench's 10 ns window (records, extracted).
The image at 4.6 GHz is the largest unwanted line; the combiner's selectivity keeps it 8.8 dB under
the wanted tone at tt.

![RFOUT spectrum at tt](rfout_spectrum.png)

The return losses at the pads at tt (records, extracted; `make sparams` also writes the
Touchstone files of each corner into build/sparams/).

![Return losses at tt](return_loss.png)

## The single-ended LO macro
tabard_upmix_se is the same mixer with a single-ended LO. The LO enters one pad from a 50 ohm source
and an on-chip lumped balun, lo_balun, turns it into the quad's differential drive. lo_balun is a
third-order LC lattice, a low-pass tee (L1 2.26 nH, C1 0.39 pF, L3 1.01 nH) to one side of lo_in and
a high-pass tee (C2 0.38 pF, L2 2.30 nH, C3 0.64 pF) to the other. Its values were fitted with the
inductors' loss at the three capacitance corners, where a two-element lattice would fall 1 dB out
of balance. The inductors are lumped models with a Q of 10 at 5.2 GHz, like L_S. Every block after
the balun is the differential macro's.

| pin | kind | description |
|---|---|---|
| LO | in | the LO, 50 ohm single-ended, pad at 0 V DC, on-chip match |
| LO_GND | ground | the LO's own ground, two pads either side of LO with their own downbonds; not joined to VSS on the die |
| others | | as tabard_upmix, in the order VCC VSS DVDD IFP IFN LO LO_GND RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL |

LO_GND carries the LO's whole return current (6.3 mA pk at 0 dBm), through the balun's two shunt
arms. The LO pad's ESD and the shield under it return to LO_GND as well. On the board LO_GND moves
about 40 mV pk at 4.9 GHz, so it must be bonded to the LO's ground on the board, not to the die's
VSS. lo_in's termination taps stay on VSS. In balance they carry no current, and they keep that
bounce off the quad's bases.

Conditions as the electrical characteristics above, with the LO at 0 dBm available from 50 ohm. All
figures are from the CI run, transistors with gm_core extracted (the model's from its bench).

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| conversion gain at 5.2 GHz | 4.64 | 7.57 | 7.57 | dB |
| conversion gain, model (se_model) | 4.59 | 7.86 | 7.86 | dB |
| model less transistors, magnitude | 0.05 | 0.29 | 0.44 | dB |
| LO-RF isolation, worst of 24 mismatch seeds (tt) | | 34.24 | | dB |
| LO at RFOUT below 0 dBm available, no mismatch, IF on | 45.4 | 46.6 | 48.4 | dB |
| image (4.6 GHz) at RFOUT | -8.8 | -8.7 | -3.8 | dBc |
| 2xLO (9.8 GHz) at RFOUT | -30.4 | -25.9 | -18.0 | dBc |
| LO return loss at 4.9 GHz, the quad switching | 17.9 | 23.5 | 29.6 | dB |
| LO at each quad base, peak | 90.3 | 95.3 | 99.6 | mV |
| LO imbalance at the quad's bases | 0.25 | 0.28 | 0.31 | dB |
| LO phase error at the quad's bases | 0.25 | 0.60 | 0.60 | deg |
| common-mode LO at the quad's bases, peak | 1.44 | 1.64 | 1.64 | mV |
| 4.9 GHz on the die's VSS against the board, peak | 0.90 | 0.90 | 1.01 | mV |
| test-mode estimate error, its own calibration | 0.00 | 0.00 | 0.37 | dB |
| peak npn13G2 Vce in transient, VCC 2.65 V, test mode entered and left | 1.254 | 1.255 | 1.266 | V |

Every project row of the single-ended macro is met at every corner, and so are the budgets of its
LO path (common mode at the bases at most 3 mV, imbalance at most 0.5 dB and 5 degrees, VSS at
most 5 mV, no-mismatch isolation at least 40 dB). Power, supply spur, output stability, power-up
and the test-off leakage are run on the differential macro only; the single-ended macro shares those
blocks, and no run of those benches on it is recorded.

The balun across LO frequency, with the quad switching at 0 dBm (records, `make lo-balun` at
8174bb4, extracted). The imbalance stays within 0.44 dB and the return loss above 16 dB from 4.4 to
5.6 GHz. The phase error passes 5 degrees only at the sweep's ends (-6.4 degrees at 5.6 GHz at
slow_cold, -5.2 degrees at 4.4 GHz at fast_hot).

![LO balun: balance at the quad's bases and LO return loss](lo_balun.png)

## Linearity and the model
The model (model/) predicts the conversion gain, OIP3, OP1dB and a DSB noise figure from block runs
of the same netlist at the same corner, each a short ngspice run of the macro on its board with
sources and probes on inner nodes:

- the IF transconductor's differential current against its input, a DC sweep with the quad held
  switched, and the IF pads' impedance at 300 MHz, which sets the input divider;
- the quad's switching waveform s(t) at 0 dBm LO, from two short transients with the IF pads held
  10 mV either side of VBIF, and its fundamental s1 (2/pi for a hard switch);
- the impedance matrix of the combiner nodes CP and CN from 4 to 6.5 GHz, with the LO off. Taking
  the two L_S out of it leaves each node's admittance to ground and the series branch between
  them, so the combiner is the reference paper's network (section III, eq. 1: shunt L_S with R_S,
  series C_1, shunt L_S), cascaded as ABCD matrices in scikit-rf, with c1's whole network (C_1 and
  the common-mode branch to the 2xLO trap) and every load on CN in those admittances. Its Norton
  equivalent at CN (eq. 3 and 4) gives V(CN) = i (1 - 1/D) Z_out / 2 for the quad's differential
  current i;
- the quad and combiner's large-signal gain, V(CN) at 5.2 GHz per ampere of the quad's 300 MHz input
  current, from one transient with the LO switching and an ideal current into the quad's emitters
  stepped through five levels up to 0.9 of if_gm's largest current;
- the follower's gain into the pad and 50 ohm, small-signal from 4 to 6.5 GHz and large-signal at
  5.2 GHz over seven CN amplitudes.

The chain is then vid = divider x v_oc, i = gm(vid) through the IF curve, |s1| i at 5.2 GHz, V(CN)
through the combiner, and the follower's gain. The two large-signal curves scale CN's envelope, each
fitted as an even series whose points are weighed against their own compression, so that the small
drives fix its third-order term. OIP3 is a two-tone (275 and 325 MHz) through the same curves, at
-30 dBm a tone for the oip3 row and at -20 and -15 dBm a tone as the two-tone bench reads it; OP1dB
is a single tone stepped up. The paper's two elements alone
(L_S = 2.3 nH and the series branch of 51.7 fF at tt) would resonate near 10.3 GHz; the node
admittances bring the combiner to 5.01 to 5.47 GHz over the corners, and without them the 5.2 GHz gain would be 16 to 18 dB
lower. The noise figure is an estimate: ngspice has no periodic noise analysis, so .noise runs
with the quad held switched. For noise that is white at the quad's input, a static switch passes
what the switching quad folds in from every LO harmonic (the sum of |c_n|^2 is the mean square of
s(t), 1 for a hard switch), the source's share is taken out at the corner's temperature, and the
source is counted in the wanted band and its image (DSB). The quad's own noise in its transitions
is not counted.

The model's block figures at each corner (the model bench of the CI run):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| if_gm gm through the quad | 12.79 mS | 14.53 mS | 12.14 mS |
| input divider vid / v_oc at 300 MHz | 0.499 | 0.520 | 0.477 |
| switching s1 (2/pi = 0.637 ideal) | 0.580 | 0.588 | 0.564 |
| series branch (C_1 with the common-mode bridge) | 51.7 fF | 50.4 fF | 51.6 fF |
| node capacitance of CP, of CN (every load included) | 273.5, 319.9 fF | 308.9, 360.1 fF | 240.8, 282.1 fF |
| combiner centre: model; test-mode fit (CI) | 5.226; 5.246 GHz | 5.012; 5.003 GHz | 5.473; 5.484 GHz |
| V(CN) per unit quad current at 5.2 GHz; Re Z_out | 406 ohm; 526 ohm | 313 ohm; 325 ohm | 308 ohm; 319 ohm |
| follower gain into 50 ohm at 5.2 GHz | 0.591 | 0.572 | 0.610 |
| conversion gain: model; transistors (same bench) | 8.00; 7.74 dB | 7.04; 6.69 dB | 4.78; 4.76 dB |

The model's combiner centres lie within 0.4 % of the test-mode fit's, about 0.8 % of capacitance.
The largest gain difference, 0.35 dB at slow_cold, is where the centre lies furthest below
5.2 GHz and the gain falls fastest with capacitance.

The single-ended LO macro's gain is the same chain with s1 taken from one switching run of
tabard_upmix_se, its LO coming from the 50 ohm source through lo_balun (the bench se_model in the CI run;
first `signoff sim signoff/tabard_upmix.toml se_model --corner CORNER` at commit 1b9d048, with the
same figures). There s1 is 0.571,
0.582 and 0.551 at tt, slow_cold and fast_hot, and the model gives 7.86, 6.94 and 4.59 dB against
the transistors' 7.57, 6.51 and 4.64 dB in the same bench. The largest difference, 0.44 dB at
slow_cold, is mostly the differential model's own 0.35 dB there.

Against the transistors (`make two-tone` at 5122385, records, extracted), on both macros at the
three corners, the model's OIP3 agrees within 1 dB at -25, -20 and -15 dBm a tone (0.76 dB at
worst on tabard_upmix, 0.96 dB on tabard_upmix_se). At tt the output power sweep agrees within
0.3 dB up to -9 dBm of IF, and OP1dB is -1.9 dBm on the transistors against -1.6 dBm in the model.
OIP3 falls as the drive rises, because fifth-order products add to the third-order ones, so each
OIP3 below names its drive:

| OIP3 | tt | slow_cold | fast_hot | run | view |
|---|---|---|---|---|---|
| -25 dBm a tone, transistors | 11.62 dBm | 9.67 dBm | 9.44 dBm | records (`make two-tone`) | transistors, extracted |
| -20 dBm a tone, transistors | 10.48 dBm | 8.38 dBm | 9.58 dBm | records (`make two-tone`) | transistors, extracted |
| -15 dBm a tone, transistors | 7.50 dBm | 4.54 dBm | 9.11 dBm | records (`make two-tone`) | transistors, extracted |
| -30 dBm a tone, model (the oip3 row) | 12.88 dBm | 11.56 dBm | 10.32 dBm | model bench | model |
| -20 dBm a tone, model | 10.37 dBm | 7.65 dBm | 9.84 dBm | model bench | model |
| -15 dBm a tone, model | 7.34 dBm | 4.33 dBm | 8.81 dBm | model bench | model |

The single-ended macro's transistors read within 0.2 dB of these (doc/characterisation.md).

## Test-mode procedure
The tester supplies the IF and the LO as in normal operation, holds RST_N and TEST_EN high, and
reads TEST as a voltage (1 Mohm in parallel with 50 pF in the benches). The detector is a squaring
pair AC-coupled to the combiner node; its IF-on change, divided by its own IF-off drop, is
proportional to the squared RF swing there. A second LO frequency separates the wanted 5.2 GHz term
from the image, and one calibration constant, fixed at typical, turns the result into dB of
conversion gain.

| step | TEST_SEL | TEST_CAL | IF | LO | reading |
|---|---|---|---|---|---|
| 1 | 0 | 0 | off | 4.9 GHz | D49_off |
| 2 | 0 | 0 | on | 4.9 GHz | D49_on |
| 3 | 0 | 0 | off | 5.5 GHz | D55_off |
| 4 | 0 | 0 | on | 5.5 GHz | D55_on |
| 5 | 0 | 1 | off | 4.9 GHz | R, the reference branch: a bias screen (R must lie below Z) |
| 6 | 1 | 1 | off | 4.9 GHz | Z, the follower with its input on the top of the loads |
| 7 | 1 | 0 | off | 4.9 GHz | the 1:10 tail replica, a current into TEST held at 1.0 V: a bias screen |

The IF is -30 dBm at 300 MHz and the LO 0 dBm, as in operation. At LO 5.5 GHz the wanted 5.2 GHz
line is the lower sideband and the image falls at 5.8 GHz. Each reading is taken once it has
settled; the benches read 20 ns with the IF off and 30 ns with it on, and a project row holds each
reading's residual drift under 2 % of the change it measures (0.28 to 0.54 %, CI).

The estimate (measure/testmode.py) is:

- x = (D_off - D_on) / (Z - D_off) for each LO frequency: the detector's relative current rise;
- p = 4 Vt^2 x, with Vt = k T / q at the tester's temperature T: the squared RF swing seen by the
  detector, scaled by its coupling;
- p49 / p55 fixes the combiner's centre f0, through h(f) = 1 / (1 + Q^2 (f/f0 - f0/f)^2) with the
  loaded Q of 9.4 and the image at 4.6 GHz (LO 4.9 GHz) or 5.8 GHz (LO 5.5 GHz);
- the 5.2 GHz share is w = p49 h(5.2 GHz) / (h(5.2 GHz) + h(4.6 GHz));
- gain estimate = 10 log10(w) + C.

The calibration constant C is 43.8955 dB. It was made by `python3 -m measure.calibrate_test_mode`
from the tt run of the test_mode bench (`signoff sim signoff/tabard_upmix.toml test_mode --corner tt`,
extracted, commit 0f02ba5), against the simulated conversion gain of the same run (7.738 dB), and it
refuses readings whose residual drift is over the limit. It is committed in
measure/test_mode_calibration.json with its run.
The bench has since moved from the KLU solver to Sparse, which reads the same tt run within
0.001 dB (0.0008 dB at 02363dd), so the constant was kept.

The error to expect, estimate less simulated gain, as a magnitude:

| case | error | run |
|---|---|---|
| tt, slow_cold, fast_hot | 0.00, 0.17, 0.38 dB | CI, extracted |
| nine crossings of process, passives, supply and temperature | 0.01 to 0.75 dB | records (`make crossings`, test_mode at 8258487, and at 02363dd for ff_hot_2v35 and rc_wcs_ff_hot_2v65), extracted |
| 24 fixed mismatch seeds at tt | 0.03 to 0.27 dB | records (`make test-mode-mismatch` at c3f846e), extracted |

The specification's limit is 1.5 dB at every corner. Note that the estimate divides by the
detector's own IF-off drop and not by the reference branch: the reference devices are not the
detector's, and their mismatch moved the estimate by up to 2.4 dB on one seed (design notes).

![Test-mode estimate against simulated gain](test_mode_estimate.png)

### The single-ended LO macro
tabard_upmix_se takes the same steps, with the LO from its 50 ohm source through the on-chip balun
at 4.9 and then 5.5 GHz, and has its own calibration constant of 43.9052 dB. It was made by
`python3 -m measure.calibrate_test_mode --bench se_test_mode` from the tt run of the se_test_mode
bench (`signoff sim signoff/tabard_upmix.toml se_test_mode --corner tt --out
/tmp/runs/h_testmode/se_tt`, extracted, commit 0efa76d) against that run's simulated gain of
7.568 dB. It is committed in measure/test_mode_calibration_se.json with its run, and the estimator
refuses the other macro's file. The two constants differ by 0.01 dB. On Sparse, which the bench
now uses, the same tt run reads 0.0006 dB from it (02363dd).

| case | error | residual drift | run |
|---|---|---|---|
| tt | 0.00 dB (the calibration's corner) | 0.29 % | CI, extracted (first `signoff sim signoff/tabard_upmix.toml se_test_mode --corner tt` at 8587c62, the same figures) |
| slow_cold | 0.17 dB | 0.49 % | CI, extracted (first `signoff sim signoff/tabard_upmix.toml se_test_mode --corner slow_cold` at 8587c62, the same figures) |
| fast_hot | 0.37 dB | 0.40 % | CI, extracted (first `signoff sim signoff/tabard_upmix.toml se_test_mode --corner fast_hot` at 8587c62, the same figures) |
| capacitance at wcs and at bcs (tt_cap_wcs, tt_cap_bcs) | 0.003, 0.15 dB | 0.55, 0.23 % | records (`make crossings`, se_test_mode at 8587c62), extracted |
| 24 fixed mismatch seeds at tt | 0.001 to 0.292 dB | | records (`make test-mode-mismatch` at c3f846e), extracted |

The limits are those of the differential macro, 1.5 dB and 2 %, at every corner.

## Against the reference paper
The reference is C. Meng, T.-H. Wu and M. Lin, "Compact 5.2-GHz GaInP/GaAs HBT Gilbert Upconverter
Using Lumped Rat-Race Hybrid and Current Combiner", IEEE Microwave and Wireless Components Letters,
2005. Its figures are measured on a GaInP/GaAs die at 5 V; ours are simulated at tt.

| figure | reference paper (measured) | tabard-upmix (tt) | run |
|---|---|---|---|
| technology, supply | GaInP/GaAs HBT, 5 V | SG13G2 SiGe HBT, 2.5 V | |
| conversion gain | 1 dB | 7.74 dB | CI, extracted |
| OP1dB | -10 dBm | -1.9 dBm (model -1.6 dBm) | records (`make two-tone`), extracted |
| OIP3 | 2 dBm | 10.5 dBm at -20 dBm a tone (model 10.4 dBm) | records (`make two-tone`), extracted; model |
| LO-RF isolation | 38 dB | 35.3 dB worst of 24 seeds, 44.8 dB median | CI, extracted |
| output return loss at 5.2 GHz | 23 dB | 13.2 dB | records (`make sparams`), extracted |
| mixer core current | 2.3 mA | 3 mA (if_gm tail) | design value: 30 units of the 100 uA reference |
| supply current | 6.5 mA | 12.2 mA (30.6 mW) | CI (power), extracted |
| LO and IF ports | single-ended, on-chip baluns (a lumped rat-race at the LO) | IF differential; LO differential (tabard_upmix) or single-ended through an on-chip third-order LC lattice (tabard_upmix_se) | |
