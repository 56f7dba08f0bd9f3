* rig.spice: the macro on its board with static logic pins, shared by the benches whose logic pins
* do not move. The deck sets, before including this file:
*   if_on lo_on lo_freq   the IF (300 MHz) and LO sources
*   if_dbm lo_dbm         their available powers (-30 and 0 dBm in the specification)
*   if_start              when the IF starts (0: with the LO, from the operating point)
*   tone dvdd_on rst ten tsel tcal   as rig_pins.spice
* and adds its own tester on TEST. The corner gives vdd (VCC) and dvdd.
.include ../spice/tabard_upmix.spice
.include board.spice
.include rig_pins.spice
Xboard VCC DVDD GND_DIE IFP IFN LOP LON RFOUT rfload vcc_ext dvdd_ext board if_on={if_on} lo_on={lo_on} lo_freq={lo_freq} if_start={if_start}
+ if_dbm={if_dbm} lo_dbm={lo_dbm}
Xdut VCC GND_DIE DVDD IFP IFN LOP LON RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL tabard_upmix
