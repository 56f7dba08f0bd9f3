* isolation: LO-to-RF isolation from the LO's 0 dBm available power, one mismatch sample a run
* (the row draws 24 fixed seeds). Test off, LO on, the IF source off and terminated in its 100 ohm:
* the leakage of the LO with no IF drive. (With the IF on, seeds 1-4 at tt read from 0.27 dB lower
* to 0.85 dB higher, extracted core.) 4.9 ns to settle, then 10 LO periods (2.04 ns). On the 24
* seeds at tt, slow_cold and fast_hot (runs of 27bd690 and 003ec52), 10 periods ending at 6.94 ns
* read within 0.04 dB of the earlier 20 ending at 8.98 ns on every sample under 40 dB, and within
* 0.2 dB on the rest.
* Prints lo_rf_isolation_db and, from the operating point, ifgm_offset_ua: the if_gm's collector
* current on its IFP side minus its IFN side (the mismatch offset that leaks the LO).
.param vdd=2.5 dvdd=1.2
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
Xtester TEST tester_volts
.include ../build/benches/ifgm_offset.spice
.control
set wr_singlescale
set wr_vecnames
tran 1p 6.94n 0 5p
wrdata isolation.dat v(rfload)
.endc
.end
