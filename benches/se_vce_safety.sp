* se_vce_safety: vce_safety on the single-ended LO macro, at VCC 2.65 V (the row sets vdd), with the
* LO from its 50 ohm source through the on-chip balun and the sequence of safety_sequence.spice.
* Prints vce_peak_v and test_mode_seen as vce_safety does.
.param vdd=2.65 dvdd=1.2
.param if_dbm=-30 lo_dbm=0
.include ../spice/tabard_upmix_se.spice
.include board.spice
.include ../build/benches/hbt_probes.spice
Xboard VCC DVDD GND_DIE IFP IFN LO LO_GND RFOUT rfload vcc_ext dvdd_ext board_se sig_delay=3u
+ if_dbm={if_dbm} lo_dbm={lo_dbm}
Xdut VCC GND_DIE DVDD IFP IFN LO LO_GND RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL tabard_upmix_se
.include safety_sequence.spice
.end
