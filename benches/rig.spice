* rig.spice: the macro on its board with static logic pins, shared by the benches whose logic pins
* do not move. The deck sets, before including this file:
*   if_on lo_on lo_freq   the IF (300 MHz) and LO sources
*   if_dbm lo_dbm         their available powers (-30 and 0 dBm in the specification)
*   if_start              when the IF starts (0: with the LO, from the operating point)
*   tone                  volts of a 100 MHz tone on VCC outside the bond wire
*   dvdd_on               1, or 0 for DVDD absent
*   rst ten tsel tcal     RST_N TEST_EN TEST_SEL TEST_CAL levels, 0 or 1
* and adds its own tester on TEST. The corner gives vdd (VCC) and dvdd.
.include ../spice/tabard_upmix.spice
.include board.spice
Vvcc vcc_ext 0 DC {vdd} SIN({vdd} {tone} 100e6)
Vdvdd dvdd_ext 0 {dvdd_on*dvdd}
Xboard VCC DVDD GND_DIE IFP IFN LOP LON RFOUT rfload vcc_ext dvdd_ext board if_on={if_on} lo_on={lo_on} lo_freq={lo_freq} if_start={if_start}
+ if_dbm={if_dbm} lo_dbm={lo_dbm}
Xiref IREF iref_source
Vrst rst_s 0 {rst*dvdd_on*dvdd}
Xdrst rst_s RST_N logic_drive
Vten ten_s 0 {ten*dvdd_on*dvdd}
Xdten ten_s TEST_EN logic_drive
Vtsel tsel_s 0 {tsel*dvdd_on*dvdd}
Xdtsel tsel_s TEST_SEL logic_drive
Vtcal tcal_s 0 {tcal*dvdd_on*dvdd}
Xdtcal tcal_s TEST_CAL logic_drive
Xdut VCC GND_DIE DVDD IFP IFN LOP LON RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL tabard_upmix
