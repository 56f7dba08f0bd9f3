* se_test_mode: the test-mode procedure of test_mode.sp on the single-ended LO macro, the LO from its
* 50 ohm source through the on-chip balun at 4.9 GHz and again at 5.5 GHz, against the macro's own
* conversion gain with test off. Writes the same waveforms and plan.txt; measure/testmode.py prints
* estimate_error_db with the single-ended calibration, and settle_drift_pct.
.param vdd=2.5 dvdd=1.2
.param if_on=1 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig_se.spice
.include test_mode_procedure.spice
.end
