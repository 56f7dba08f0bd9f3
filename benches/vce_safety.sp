* vce_safety: the peak collector-emitter voltage of every npn13G2 of the macro in transient, at
* VCC 2.65 V (the row sets vdd), with the specification's IF and LO (if_dbm, lo_dbm: available
* powers), through the sequence of safety_sequence.spice: supplies up, IREF late, IF and LO on,
* test mode entered and left, IREF lost.
* Prints vce_peak_v (measure/figures.py over every device that tools/hbt_probes.py lists) and
* test_mode_seen: 1 if the VCC-side detector enable rose above VCC/2 in test mode and fell after.
.param vdd=2.65 dvdd=1.2
.param if_dbm=-30 lo_dbm=0
.include ../spice/tabard_upmix.spice
.include board.spice
.include ../build/benches/hbt_probes.spice
Xboard VCC DVDD GND_DIE IFP IFN LOP LON RFOUT rfload vcc_ext dvdd_ext board sig_delay=3u
+ if_dbm={if_dbm} lo_dbm={lo_dbm}
Xdut VCC GND_DIE DVDD IFP IFN LOP LON RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL tabard_upmix
.include safety_sequence.spice
.end
