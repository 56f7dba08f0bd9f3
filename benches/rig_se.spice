* rig_se.spice: the single-ended LO macro on its board with static logic pins, as rig.spice (the
* same parameters); the LO is one 50 ohm source and LO_GND goes to the board through its own bonds.
.include ../spice/tabard_upmix_se.spice
.include board.spice
.include rig_pins.spice
Xboard VCC DVDD GND_DIE IFP IFN LO LO_GND RFOUT rfload vcc_ext dvdd_ext board_se if_on={if_on} lo_on={lo_on} lo_freq={lo_freq} if_start={if_start}
+ if_dbm={if_dbm} lo_dbm={lo_dbm}
Xdut VCC GND_DIE DVDD IFP IFN LO LO_GND RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL tabard_upmix_se
