# The design review's findings, and the runs that show each closed

The project's own table of the findings of the design review of the plan (DR1-DR9), with the run
that shows each one closed, its figure, or why it stays open. Every figure is from the schematic
(no block is drawn yet); "macro run" is `signoff sim signoff/tabard_upmix.toml BENCH --corner C` on
the whole macro, "block run" a helper's own ngspice deck of one or a few blocks, and "CI run" the
whole `signoff run` of `.ci/run`.

| finding | run that shows it | figure | state |
|---|---|---|---|
| DR1 LO-RF isolation: HBT mismatch is per instance | macro run, isolation, tt, 24 fixed seeds (each sample's if_gm offset printed) | worst 32.84 dB (limit 30 dB, budget 33 dB), median 38.1 dB; offsets -19.6 to +16.5 uA, sigma 10.2 uA | row met; the 33 dB budget missed by 0.16 dB (24 devices a side; 32 a side would add about 1.2 dB) |
| DR2 gain budget | macro runs, conversion, three corners | DR2_GAIN | schematic rows met, above the +4.5 dB worst-corner budget; the extracted +3.5 dB budget waits for the drawn core; the capacitance crossings (x0.87, x1.13) were run on the combiner and follower alone (block run, tt: -3.3 and -3.8 dB), not on the macro |
| DR3 test mode: image, LO and 2xLO terms, replica without process | macro runs, test_mode, three corners | DR3_TM | DR3_STATE |
| DR4 detector switched off by starving it | macro run, vce_safety, slow_cold, 2.65 V: 3 us of test off before test mode | DR4_VCE | DR4_STATE |
| DR5 a signed dB error passes a lone max | tests/test_testmode.py::test_error_printed_as_magnitude (a known -2 dB and +2 dB error) | both print estimate_error_db = 2 | closed for the test-mode estimate; the model's gain_error_db waits for the model |
| DR6 the logic has no clock | logic_flow (CI run): 10 ns virtual clock, port delays of 20 %, slow and fast Liberty, 5 % derate | DR6_FLOW | closed |
| DR7 level shifters, DVDD absent, select changes | vce_safety (test mode entered and left at 2.65 V, every corner); dvdd_absent (VCC 2.65 V, DVDD 0, tester at 0, 1.0 V and VCC) | DR7_FIG | DR7_STATE |
| DR8 CI time | each bench timed with `signoff sim`; the CI run's total | DR8_FIG | DR8_STATE |
| DR9 the quad's Vce window rests on one rppd | vce_safety at three corners; an operating point at -40 C, 2.35 V at both rppd corners (macro, ss, cap and hbt wcs) | DR9_FIG | DR9_STATE |

## The second review of the plan
Its three cases, and what became of each, stand in doc/design_review.rst (the issue that brought
them names that file).
