* isolation: LO-to-RF isolation from the LO's 0 dBm available power, one mismatch sample a run
* (the row draws 24 fixed seeds). Test off, IF and LO on as in conversion. Prints
* lo_rf_isolation_db and, from the operating point, ifgm_offset_ua: the if_gm's collector current
* on its IFP side minus its IFN side (the mismatch offset that leaks the LO).
.param vdd=2.5 dvdd=1.2
.param if_on=1 lo_on=1 lo_freq=4.9e9 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0
.include rig.spice
Xtester TEST tester_volts
.include ../build/benches/ifgm_offset.spice
.control
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 5p
wrdata isolation.dat v(rfload)
.endc
.end
