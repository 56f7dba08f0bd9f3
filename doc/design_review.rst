Design review findings
======================

The findings of the reviews of tabard-upmix's plan and of its first cut, each with the case that
showed it, its severity, what was done and the check that covers it. Rows and benches are those of
``signoff/tabard_upmix.toml`` (the macro, with gm_core extracted) and ``signoff/gm_core.toml``; the
figures stand in the README with the run that made them. A finding still open is in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 33 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - tt, 24 seeds: HBT area mismatch is per instance, so 8 devices a side give about 28 dB of LO-RF isolation
     - high
     - 24 separate npn13G2 a side, each with its own rsil, in common centroid with dummies
     - row lo_rf_isolation (24 seeds at tt, each sample's if_gm offset printed); ``make isolation-corners`` at slow_cold and fast_hot
   * - DR2
     - fast_hot and slow_cold: kit emitter resistance, follower loss and capacitance detuning leave about 0 dB
     - high
     - +9 dB typical target, C_1 retuned on the extracted typical
     - rows conversion_gain and function_tt (extracted), gm_core's core_conversion_gain; ``make crossings``
   * - DR3
     - slow_cold: the detector squares the image, LO and 2xLO, and the replica carries no process
     - high
     - IF on minus off at two LO frequencies, divided by the detector's own IF-off drop (R3), known temperature, one typical calibration
     - row test_mode_error at three corners; ``make crossings`` (capacitance crossings); ``make test-mode-mismatch``
   * - DR4
     - every test-off bench: a starved detector stalls self-heating and its collectors rise to VCC
     - high
     - keep-alive currents, sg13_hv cascodes on an always-on bias
     - row vce_peak (every npn13G2, test off and on, three corners)
   * - DR5
     - an estimate 3 dB low prints -3 and passes a lone max
     - medium
     - errors printed as magnitudes, the signed value under another name
     - tests/test_testmode.py (a known -2 dB and +2 dB error both print 2)
   * - DR6
     - logic_flow: no clock, so no slack
     - medium
     - 10 ns virtual clock with port delays
     - rows logic_setup_slack, logic_hold_slack, logic_violations
   * - DR7
     - ss, -40 C, DVDD 1.08 V, VCC 2.65 V: a shifter that does not flip; DVDD absent; both switches on TEST
     - high
     - shifters sized at that crossing, low without DVDD, break-before-make
     - project rows test_mode_cycled and dvdd_absent_leak; ``make crossings`` (shifter crossings)
   * - DR8
     - a microsecond ramp with the LO on overruns CI
     - medium
     - vce_safety ramps with signals off; an sg13_hv follower drives TEST
     - bench times printed after each ``signoff run`` (tools/bench_times.py)
   * - DR9
     - slow_cold, 2.35 V: the quad's Vce window rests on one rppd's absolute value
     - high
     - K from resistor ratios, K = K0 + 0.5 (VCC - 2.5 V)
     - row vce_peak; ``make headroom`` (both resistor corners at 2.35 V, -40 C)
   * - Case 1
     - the plan's pins cannot put the reference branch on TEST
     - high
     - a fourth pin, TEST_CAL, with reference and follower-offset states
     - row test_mode_error (the bench reads only TEST)
   * - Case 2
     - VCC up before IREF: the if_gm at 1.86 V Vce
     - high
     - keep-alive into VTAIL and a VBIF charger while IREF is absent
     - row vce_peak (IREF late, then lost); project row vce_peak_powerup (10 ns and 100 ns ramps)
   * - Case 3
     - blocks extracted apart lose the wiring between them (about 20 fF a combiner node)
     - high
     - gm_core, one drawn cell up to the inductor terminals, extracted whole
     - signoff/gm_core.toml (DRC, LVS, extraction, its row); every macro bench simulates the extracted core
   * - R1
     - every corner: 2xLO at RFOUT +3.8 dBc, the quad's common-mode 2xLO current through the single-ended combiner
     - high
     - a series trap at 9.8 GHz from c1's common-mode node (0.55 nH outside the core) and the LO halved at the quad's bases; the trap alone raised 4xLO and 6xLO (design notes)
     - project row lo2_at_rfout (at most -10 dBc, three corners); conversion prints lo4_dbc
   * - R2
     - slow_cold: the combiner centred at 5.06 GHz, the image 1.7 dB under the wanted tone
     - medium
     - C_1 retuned on the extracted typical; image printed in dBc
     - conversion's image_dbc at three corners; test_mode prints combiner_f0_ghz
   * - R3
     - one die's own detector-to-reference mismatch, judged against a nominal calibration
     - high
     - the procedure run on 8 fixed-seed samples at typical: 2.41 dB worst when dividing by the reference branch (its devices share none with the detector's); the detector is now its own reference, 0.21 dB worst
     - ``make test-mode-mismatch`` (doc/mismatch.md, both runs named); tests/test_testmode.py (a mismatched reference leaves the estimate)
   * - R4
     - test_mode 1022 s at slow_cold, the length of CI
     - medium
     - readings shortened to their settling, with the residual drift printed
     - project row test_mode_settling (0.54 % worst); bench times after each ``signoff run`` (test_mode at slow_cold 502 s in the CI run of 8e26514)
   * - R5
     - two document folders, a review table without severities, machine paths in generated files
     - low
     - one folder doc/, this table, repository-relative paths
     - (records)
   * - R6
     - the leaf schematics are grids of labelled devices without wires
     - low
     - fixed: every leaf cell drawn by hand in xschem with wires, matched devices as instance arrays (design notes, schematics)
     - Netgen on each cell's old and new netlists (design notes); the CI runs of 800b187 and c9656ef, whose values.csv equal that of f395f4d on both configurations
   * - P1
     - the extracted core is flat, so probes with dotted schematic paths fail
     - high
     - probes read from signoff's own extraction of gm_core (tools/hbt_probes.py), EP and EN labelled in its top cell
     - rows vce_peak (prints how many devices it read) and lo_rf_isolation (prints the offset)
   * - P2
     - the routes that R1 names reach about -5.6 dBc together
     - high
     - the arithmetic done first; a trap and less LO swing instead (R1)
     - project row lo2_at_rfout
   * - P3
     - the paper's two-element combiner cannot match the transistors to 0.5 dB
     - high
     - the model's combiner is the paper's network with the node admittances of CP and CN, taken at each corner from the impedance matrix of the macro's own netlist (gm_core extracted), every load on CN included
     - row model_gain_agreement at every corner: 0.26 / 0.35 / 0.02 dB (tt / slow_cold / fast_hot, CI run of 528580e); the model's combiner centre 5.226 / 5.012 / 5.473 GHz against the test-mode fit's 5.246 / 5.003 / 5.484 GHz; the paper's two elements alone resonate near 10.3 GHz
   * - P4
     - a reading cut short is absorbed by a calibration made from the same short reads
     - medium
     - a bound on each reading's residual drift; the calibration refuses unsettled reads and is remade on the extracted typical
     - project row test_mode_settling; measure/test_mode_calibration.json (its run and commit)
   * - P5
     - CI has little room: configurations one after another, faults rerunning long rows
     - medium
     - configurations run side by side; test_mode shortened; the layout fault aimed at LVS; isolation reads 10 LO periods and the 10 ns power-up ramps end at 150 ns (design notes)
     - bench times after each ``signoff run``; the length of ``.ci/run`` (23 min 40 s, 113 CPU minutes, run of 528580e, with the model bench and its fault)
   * - S1
     - tt: the model's OIP3 (14.6 dBm, its small-signal extrapolation) against the transistors' 8.0 dBm at -20 dBm a tone
     - high
     - fixed: the quad and combiner's gain against drive from a block run with the LO switching (model/decks/combiner_rf.sp), and each gain curve fitted against its own compression so that the small drives fix its third-order term (the third attempt, design notes); the model prints oip3_m20_dbm and oip3_m15_dbm
     - ``make two-tone`` at 5122385 (doc/characterisation.md): the model within 1 dB of the transistors at -25, -20 and -15 dBm a tone at the three corners on both macros, 0.76 dB at worst on tabard_upmix and 0.96 dB on tabard_upmix_se
   * - S2
     - -25 dBm a tone: the two-tone bench's IM3 lines within 5 dB of its floor
     - medium
     - fixed: a breakpoint every 5 ps and the same seven solver steps in each, reltol 1e-5, the FFT on the solver's own points over 40 ns; the bench prints its floor and both IM3 lines and refuses an OIP3 within 10 dB of the floor (benches/two_tones.spice, both macros)
     - ``make two-tone`` at 5122385: floor -99.6 / -102.7 / -110.2 dBm at tt / slow_cold / fast_hot, IM3 at -25 dBm a tone 24.0 / 28.2 / 28.3 dB over it; tests/test_measure.py (the refusal)
   * - S3
     - fast_hot, 2.65 V, IF at -10 dBm: the quad on CN at 1.61 V
     - medium
     - open, beyond the specification: the core safe up to its compression point comes with the combiner trim; the datasheet's range stops at -13 dBm IF at fast_hot
     - ``make operating-range`` (doc/characterisation.md); the datasheet's operating range
   * - S4
     - the combiner's centre at 5.00 / 5.25 / 5.48 GHz over the corners: 4.77 dB at fast_hot, the image 3.9 dB under at slow_cold
     - medium
     - open, beyond the specification: the 2-bit trim of C_1, set from the test mode's fit
     - rows conversion_gain and se_conversion_gain (met at every corner untrimmed); test_mode prints combiner_f0_ghz
   * - S5
     - 101 CPU minutes in CI with dvdd_absent at 612 s for a leakage reading, before the single-ended macro's rows
     - medium
     - dvdd_absent holds its three tester levels with the IF and LO off, then reads 5 ns with them on at VCC (456 to 177 s over the three corners, design notes); every new bench timed with ``signoff sim`` before it landed; CI bounded at 35 minutes on 8 cores and 160 CPU minutes
     - the bench times that ``make test`` prints after each ``signoff run``; README (CPU minutes of the CI run beside its figures)
   * - S6
     - a schematic writer types the leaf cells out as grids of labelled devices
     - medium
     - fixed: tools/schgen.py and the Python descriptions removed; tools/netlist.sh netlists each hand-drawn sheet as it stands
     - Netgen on each cell's old and new netlists (design notes); the CI runs of 800b187 and c9656ef, whose values.csv equal that of f395f4d on both configurations
   * - S7
     - measure/figures.py and measure/testmode.py import each other
     - low
     - fixed: the benches' tones, drives and window in measure/tones.py, which both import; the command line in measure/run.py (commit 86158b9)
     - tests/test_measure.py and tests/test_testmode.py through measure.run; CI's values.csv (the same figures)
   * - S8
     - tt, 24 fixed seeds: no operating point for the test_mode bench on seeds 14 and 15
     - medium
     - fixed: the cause was the KLU solver, not the circuit (Sparse finds one working state on all 24 seeds and the nine crossings, each loop cut at EN, VBQ and VBIF crosses zero once, and which dies KLU fails moves with any small change to the deck; design notes); the test-mode procedure runs on Sparse with its shunt, and no circuit changed
     - ``make test-mode-mismatch`` at c3f846e (doc/mismatch.md): 24 of 24 seeds on both macros, worst 0.267 dB on tabard_upmix and 0.292 dB on tabard_upmix_se; ``make crossings`` at 02363dd: ff_hot_2v35 and rc_wcs_ff_hot_2v65 0.13 and 0.35 dB
   * - S9
     - VCC drops out 0.5 us, returns in 10 ns: EN, left below VSS, starts the VBIF charger weakly; IF pair 1.51 to 1.58 V
     - high
     - fixed: the kick has its own node, Schottky-clamped, 100 kohm to VSS
     - project rows vce_peak_power_cycle, vce_peak_power_cycle_ff_cold
   * - S10
     - -13 dBm IF: CN's quad above 1.5 V at tt, 2.65 V. -6 dBm LO: gain below 0 dB at ss, 2.35 V, 85 C
     - medium
     - datasheet fixed: its ranges name where each holds and fails
     - datasheet, operating conditions
   * - Q1
     - the single-ended LO's 6.3 mA return through the shared 0.1 nH ground: about 30 dB of isolation before mismatch
     - high
     - LO_GND, the LO's own ground with its own bonds, takes the whole return current through the balun's shunt arms; lo_in's taps stay on VSS, since on LO_GND its 42 mV bounce reached the bases (24.2 dB, design notes)
     - project rows se_vss_lo (at most 5 mV), se_lo_leak_no_mismatch (at least 40 dB), se_lo_rf_isolation (24 seeds at tt)
   * - Q2
     - the two-element lattice: 6 degrees at 4.9 GHz with the lossless values, 0.9 dB at the capacitance corners, common mode at the bases
     - medium
     - a third-order lattice fitted with ind_q10's loss at the three capacitance corners (tools/lo_balun_fit.py); the single-ended test mode run at the capacitance crossings
     - project rows se_bases_common_mode, se_bases_imbalance, se_bases_phase_error, se_lo_return_loss, se_test_mode_error; ``make crossings`` (tt_cap_wcs, tt_cap_bcs)
   * - Q3
     - DVDD absent leaves a plain trim bank at code 00
     - medium
     - open, beyond the specification: a VCC-domain inverter after each shifter whose bit is 1 at the typical code, with the trim
     - (the trim is not built)
   * - Q4
     - fast_hot at the input 1 dB compression point: the quad and if_gm together about 3.15 V against 2 x 1.5 V
     - medium
     - open, beyond the specification: matched schottky_nbl1 clamps from CN and CP to VCC with a small K step, the arithmetic first
     - the datasheet's operating range
   * - Q5
     - the single-ended rows would add about 83 CPU minutes to CI
     - medium
     - gain, 2xLO, the LO leak and the LO path's budgets from one se_conversion run a corner; each new bench timed before it landed
     - the bench times after each ``signoff run``; README (the CI run's length and CPU minutes)
