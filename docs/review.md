# The design review's findings, and the runs that show each closed

The project's own table of the findings of the design review of the plan (DR1-DR9), with the run
that shows each one closed, its figure, or why it stays open. Every figure is from the schematic
(no block is drawn yet); "macro run" is `signoff sim signoff/tabard_upmix.toml BENCH --corner C` on
the whole macro, "block run" a helper's own ngspice deck of one or a few blocks, and "CI run" the
whole `signoff run` of `.ci/run`.

| finding | run that shows it | figure | state |
|---|---|---|---|
| DR1 LO-RF isolation: HBT mismatch is per instance | isolation, tt, 24 fixed seeds, each sample's if_gm offset printed (CI run of commit ffc224f (clean clone, `.ci/run`, 24 Dec)) | worst 32.98 dB (limit 30 dB, budget 33 dB), median 38.4 dB, best 52.0 dB; offsets -19.3 to +16.2 uA, sigma 9.9 uA | row met; the 33 dB budget missed by 0.02 dB with 24 devices a side (32 a side would add about 1.2 dB) |
| DR2 gain budget | conversion, three corners (CI run of commit ffc224f (clean clone, `.ci/run`, 24 Dec)) | 11.11 dB (tt), 9.31 dB (slow_cold), 8.83 dB (fast_hot), schematic | the +9 dB typical and +4.5 dB worst-corner schematic budgets met; the extracted +3.5 dB budget waits for the drawn core; the capacitance crossings (x0.87, x1.13) were run on the combiner and follower alone in an earlier session (block run, tt: -3.3 and -3.8 dB), not on the macro (pending: crossings) |
| DR3 test mode: image, LO and 2xLO terms, replica without process | macro runs, test_mode, three corners (session runs of 24 Dec, folder s4; the calibration constant from the tt run, measure/test_mode_calibration.json) | estimate error 0.00 dB at tt (the calibration's own run, so zero by construction), 0.93 dB at slow_cold, 0.22 dB at fast_hot; TEST settled to 0.06 mV in the last 10 ns of each 80 ns reading (slow_cold) | row met at every corner (limit 1.5 dB) and within the 1.0 dB budget; the capacitance crossings that DR3 also names are not run (pending: crossings) |
| DR4 detector switched off by starving it | macro run, vce_safety, slow_cold, 2.65 V: about 2 us of test off after VCC is up, then test mode (session run of 24 Dec, folder s4); the detector's devices picked from the run's waveforms | detector HBTs: peak Vce 1.023 V (QR, during the VCC ramp), 0.977 V over the last 110 ns of test off before test mode; whole macro 1.285 V (quad); no time-step error. At tt 1.127 V, at fast_hot 1.254 V (test off: 1.248 V, QB) | closed at slow_cold (<= 1.45 V); the architecture's 1.2 V test-off budget for the detector is missed at fast_hot by 48 mV (the squarer's pair collectors sit one Vbe below VCC), the 1.5 V row met |
| DR5 a signed dB error passes a lone max | tests/test_testmode.py::test_error_printed_as_magnitude (a known -2 dB and +2 dB error) | both print estimate_error_db = 2 | closed for the test-mode estimate; the model's gain_error_db waits for the model |
| DR6 the logic has no clock | logic_flow (CI run of commit ffc224f (clean clone, `.ci/run`, 24 Dec)): 10 ns virtual clock, port delays of 20 %, slow and fast Liberty, 5 % derate | setup slack 5.355 ns (slow), hold slack 4.134 ns (fast), 0 routing DRC, electrical or antenna violations | closed |
| DR7 level shifters, DVDD absent, select changes | vce_safety (test mode entered and left at 2.65 V, every corner) and dvdd_absent (VCC 2.65 V, DVDD 0, tester at 0, 1.0 V and VCC), both in the CI run of commit ffc224f (clean clone, `.ci/run`, 24 Dec) | test_mode_seen 1 at tt, slow_cold and fast_hot; TEST leakage with DVDD absent 0.0017 uA (tt), 0.0082 uA (slow_cold), 0.0159 uA (fast_hot) | closed (limit 1 uA); the shifters' own sizing crossing (ss, -40 C, DVDD 1.08 V, VCC 2.65 V) was a block run of an earlier session |
| DR8 CI time | the CI run of commit ffc224f (clean clone, `.ci/run`, 24 Dec); each bench's time printed by tools/bench_times.py after `signoff run` | whole `.ci/run` 18 min 41 s on 8 cores (signoff's spec check 1113 s); longest runs: test_mode 1006 s (slow_cold), 875 s (tt), 730 s (fast_hot); vce_safety 154 s; isolation 24 runs of 30-40 s | closed (<= 30 minutes); test_mode sets the run's length |
| DR9 the quad's Vce window rests on one rppd | vce_safety at three corners (session runs of 24 Dec, folder s4); `make headroom` (tools/headroom.py, run of 25 Dec: operating point of the macro at -40 C, 2.35 V, ss MOS, cap and hbt wcs, at res_wcs and res_bcs) | vce_peak 1.293 V (tt), 1.285 V (slow_cold), 1.311 V (fast_hot); headroom res_wcs / res_bcs: if_gm Vce 0.758 / 0.777 V, Vbc 0.091 / 0.072 V, tail Vds 0.502 / 0.510 V, quad Vce 0.997 / 0.989 V | closed: K from resistor ratios (VBQ = 0.5 VCC + 0.14 V + Vbe); the if_gm's 0.75 V was first missed (0.732 V) and mended (design notes) |

## The second review of the plan
Its three cases, and what became of each, stand in doc/design_review.rst (the issue that brought
them names that file).
