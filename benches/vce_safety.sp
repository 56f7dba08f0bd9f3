* vce_safety: the peak collector-emitter voltage of every npn13G2 of the macro in transient, at
* VCC 2.65 V (the row sets vdd). Sequence, from all supplies off:
*    0-10 ns  VCC ramps to vdd, DVDD to dvdd (IF, LO and IREF off)
*   15 ns     IREF arrives late (second review of the plan, case 2)
*   30 ns     IF and LO on (the LO runs from here to the end: 5 ps steps)
*   40 ns     test mode entered: TEST_EN high (detector), 50 ns TEST_SEL high (replica),
*   58 ns     TEST_SEL low, 66 ns TEST_EN low (test mode left)
*   72 ns     IREF lost, to the end at 85 ns
* Prints vce_peak_v (measure/figures.py over every device that tools/hbt_probes.py lists) and
* test_mode_seen: 1 if the VCC-side detector enable rose above VCC/2 in test mode and fell after.
.param vdd=2.65 dvdd=1.2
.include ../spice/tabard_upmix.spice
.include board.spice
.include ../build/benches/hbt_probes.spice
Vvcc vcc_ext 0 PWL(0 0 10n {vdd})
Vdvdd dvdd_ext 0 PWL(0 0 10n {dvdd})
Xboard VCC DVDD GND IFP IFN LOP LON RFOUT rfload vcc_ext dvdd_ext board sig_delay=30n
Xiref IREF iref_source late=15n lost=72n
Xtester TEST tester_volts
Vrst rst_s 0 PWL(0 0 10n {dvdd})
Xdrst rst_s RST_N logic_drive
Vten ten_s 0 PWL(0 0 40n 0 40.1n {dvdd} 66n {dvdd} 66.1n 0)
Xdten ten_s TEST_EN logic_drive
Vtsel tsel_s 0 PWL(0 0 50n 0 50.1n {dvdd} 58n {dvdd} 58.1n 0)
Xdtsel tsel_s TEST_SEL logic_drive
Vtcal tcal_s 0 0
Xdtcal tcal_s TEST_CAL logic_drive
Xdut VCC GND DVDD IFP IFN LOP LON RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL tabard_upmix
.save v(xdut.dbias_h) v(vcc)
.control
set wr_singlescale
set wr_vecnames
tran 5p 85n 0 5p
meas tran dbias_on max v(xdut.dbias_h) from=45n to=50n
meas tran dbias_off max v(xdut.dbias_h) from=68n to=85n
meas tran vcc_mid avg v(vcc) from=45n to=50n
let test_mode_seen = (dbias_on > vcc_mid / 2) * (dbias_off < vcc_mid / 2)
print test_mode_seen
wrdata vce_safety.dat all
.endc
.end
