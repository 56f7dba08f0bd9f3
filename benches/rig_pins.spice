* rig_pins.spice: the supplies, IREF and static logic pins of rig.spice and rig_se.spice. The deck sets
*   tone                  volts of a 100 MHz tone on VCC outside the bond wire
*   dvdd_on               1, or 0 for DVDD absent
*   rst ten tsel tcal     RST_N TEST_EN TEST_SEL TEST_CAL levels, 0 or 1
* and the corner gives vdd (VCC) and dvdd.
Vvcc vcc_ext 0 DC {vdd} SIN({vdd} {tone} 100e6)
Vdvdd dvdd_ext 0 {dvdd_on*dvdd}
Xiref IREF iref_source
Vrst rst_s 0 {rst*dvdd_on*dvdd}
Xdrst rst_s RST_N logic_drive
Vten ten_s 0 {ten*dvdd_on*dvdd}
Xdten ten_s TEST_EN logic_drive
Vtsel tsel_s 0 {tsel*dvdd_on*dvdd}
Xdtsel tsel_s TEST_SEL logic_drive
Vtcal tcal_s 0 {tcal*dvdd_on*dvdd}
Xdtcal tcal_s TEST_CAL logic_drive
