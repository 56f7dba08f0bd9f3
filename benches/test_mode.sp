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
Xtester TEST tester_volts
* KLU, not the configuration's Sparse: 38 % faster on the macro with the extracted core, the same
* figures to 0.001 dB. Its operating point needs a 1e12 ohm shunt on every node (2.6 pA at 2.65 V)
* where switches leave nodes floating (the zero reading at fast_hot), and still failed 1 of 24
* mismatch seeds, so only the fixed-corner benches that set CI's length take it. It also fails
* with test mode on at two hot, fast crossings (doc/crossings.md, where those two are run with
* Sparse); with Sparse, slow_cold had spent 10 minutes, P5's budget for the whole bench, on the
* first two of its five transients when the timing run was stopped.
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* TEST settles into the tester's 50 pF with about 4 ns, the detector after the LO starts with
* about 5 ns (20 ns before the IF); ref and zero start settled (their operating point already
* holds their level).
echo "if_start = 20e-9" > plan.txt
echo "detector_end = 50e-9" >> plan.txt
echo "off_window = 2.5e-9" >> plan.txt
echo "on_window = 3.3333333333e-9" >> plan.txt
echo "level_end = 6e-9" >> plan.txt
echo "level_window = 2e-9" >> plan.txt
* The conversion gain, test off.
tran 1p 15n 0 5p
wrdata tm_gain.dat v(rfload)
* The detector, IF off then on, at each LO frequency.
alterparam ten=1
alterparam if_start=20e-9
reset
tran 10p 50n 0 5p
wrdata tm_lo49.dat v(test)
alterparam lo_freq=5.5e9
reset
tran 10p 50n 0 5p
wrdata tm_lo55.dat v(test)
* The reference branch and the follower offset, LO 4.9 GHz, IF off.
alterparam lo_freq=4.9e9
alterparam if_on=0
alterparam if_start=0
alterparam tcal=1
reset
tran 10p 6n 0 5p
wrdata tm_ref.dat v(test)
alterparam tsel=1
reset
tran 10p 6n 0 5p
wrdata tm_zero.dat v(test)
.endc
.end
