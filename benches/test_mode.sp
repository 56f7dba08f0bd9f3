* test_mode: the test-mode procedure of the datasheet, reading only the TEST pin, against the
* conversion gain with test off at the same corner. LO on throughout; the tester reads TEST into
* 1 Mohm // 50 pF. Runs, each from its own operating point:
*   gain   test off, IF on, LO 4.9 GHz: the 5.2 GHz power into 50 ohm (tm_gain.dat)
*   lo49   detector (TEST_EN), LO 4.9 GHz: IF off until if_start, then on (5.2 GHz wanted, 4.6 GHz image)
*   lo55   the same at LO 5.5 GHz (5.2 GHz as the lower sideband, 5.8 GHz image)
*   ref    reference branch (TEST_CAL), IF off, LO 4.9 GHz
*   zero   follower offset (TEST_SEL and TEST_CAL), IF off, LO 4.9 GHz
* TEST of each run goes to tm_RUN.dat and the times to plan.txt; measure/testmode.py takes each
* reading as the mean of its last window (3.33 ns with the IF on, one period of the 300 MHz beat
* and two of the 600 MHz; 2.5 ns with it off; 2 ns for ref and zero), the drift from the two
* windows before it, and makes the gain estimate (estimate_error_db) and settle_drift_pct.
.param vdd=2.5 dvdd=1.2
.param if_on=1 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
.include test_mode_procedure.spice
.end
