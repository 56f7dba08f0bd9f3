* test_mode_procedure.spice: the tester, solver and runs of test_mode.sp and se_test_mode.sp. The
* deck includes its rig first, with the parameters of rig.spice set for the gain run (test off, IF
* on from the start, LO 4.9 GHz). The runs write the waveforms and plan.txt that test_mode.sp lists.
Xtester TEST tester_volts
* Sparse, as in the configuration. KLU, which takes a third less CPU time here, failed the operating
* point on 2 of the 24 isolation seeds at tt and at the crossings ff_hot_2v35 and
* rc_wcs_ff_hot_2v65, and which dies fail moves with any small change to the deck. The macro has one
* DC state over the supply range, and Sparse finds it on every seed and crossing. The 1e12 ohm shunt
* on every node (2.6 pA at 2.65 V) stays, so the readings are those the calibrations were made from.
.option sparse rshunt=1e12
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
