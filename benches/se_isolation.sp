* se_isolation: LO-to-RF isolation of the single-ended LO macro from the LO's 0 dBm available power,
* one mismatch sample a run (the row draws the isolation row's 24 fixed seeds), as isolation.sp:
* test off, LO on, the IF source off and terminated in its 100 ohm, 4.9 ns to settle, then 10 LO
* periods. Prints lo_rf_isolation_db and the if_gm's collector-current offset ifgm_offset_ua.
.param vdd=2.5 dvdd=1.2
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig_se.spice
Xtester TEST tester_volts
.include ../build/benches/ifgm_offset.spice
.control
set wr_singlescale
set wr_vecnames
tran 1p 6.94n 0 5p
wrdata isolation.dat v(rfload)
.endc
.end
