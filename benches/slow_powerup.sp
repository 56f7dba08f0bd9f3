* slow_powerup: the bias's start-up on a slow VCC ramp, IREF present, LO and IF off (a recorded run, not CI)
* VCC and DVDD rise from 0 in 20 us, quasi-static against every time constant of the bias, so the
* macro follows its DC solutions up; at the end VBQ must be up, EN low and the core drawing its
* current. A DC operating point of the same blocks has been seen to settle with EN high, VBQ held
* near 0.2 V and the quad off (design notes).
.param vdd=2.5 dvdd=1.2 ramp=20u
.include ../spice/tabard_upmix.spice
.include board.spice

Vvcc vcc_ext 0 PWL(0 0 {ramp} {vdd})
Vdvdd dvdd_ext 0 PWL(0 0 {ramp} {dvdd})
Xboard VCC DVDD GND_DIE IFP IFN LOP LON RFOUT rfload vcc_ext dvdd_ext board if_on=0 lo_on=0
Xiref IREF iref_source
Xtester TEST tester_volts

* TEST-MODE PINS
Vrst rst_s 0 PWL(0 0 {ramp} {dvdd})
Xdrst rst_s RST_N logic_drive
Vten ten_s 0 0
Xdten ten_s TEST_EN logic_drive
Vtsel tsel_s 0 0
Xdtsel tsel_s TEST_SEL logic_drive
Vtcal tcal_s 0 0
Xdtcal tcal_s TEST_CAL logic_drive

Xdut VCC GND_DIE DVDD IFP IFN LOP LON RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL tabard_upmix
.save v(vcc) v(xdut.vbq) v(xdut.xbias.en) v(xdut.xcore.xgmc.ep) i(vvcc)

.control
tran 2n 25u 0 20n
meas tran vbq_end_v find v(xdut.vbq) at=24.9u
meas tran en_end_v find v(xdut.xbias.en) at=24.9u
meas tran ep_end_v find v(xdut.xcore.xgmc.ep) at=24.9u
meas tran en_peak_v max v(xdut.xbias.en)
meas tran ivcc find i(vvcc) at=24.9u
let vcc_current_ma = -1000 * ivcc
print vcc_current_ma
.endc
.end
