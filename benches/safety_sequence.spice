* safety_sequence.spice: the supplies, IREF, tester and test-mode pins of vce_safety.sp and
* se_vce_safety.sp, from all supplies off:
*    0-1 us       VCC and DVDD ramp up; IF, LO and IREF off (coarse steps)
*    1.5 us       IREF arrives late (second review of the plan, case 2)
*    3.000 us     IF and LO on, to the end (the deck's board starts them at sig_delay = 3 us)
*    3.008 us     test mode entered: TEST_EN high (detector); 3.016 us TEST_SEL high (replica);
*    3.023 us     TEST_SEL low; 3.030 us TEST_EN low (test mode left)
*    3.035 us     IREF lost, to the end at 3.050 us
Vvcc vcc_ext 0 PWL(0 0 1u {vdd})
Vdvdd dvdd_ext 0 PWL(0 0 1u {dvdd})
Xiref IREF iref_source late=1.5u lost=3.035u
Xtester TEST tester_volts
Vrst rst_s 0 PWL(0 0 1u {dvdd})
Xdrst rst_s RST_N logic_drive
Vten ten_s 0 PWL(0 0 3.008u 0 3.0081u {dvdd} 3.030u {dvdd} 3.0301u 0)
Xdten ten_s TEST_EN logic_drive
Vtsel tsel_s 0 PWL(0 0 3.016u 0 3.0161u {dvdd} 3.023u {dvdd} 3.0231u 0)
Xdtsel tsel_s TEST_SEL logic_drive
Vtcal tcal_s 0 0
Xdtcal tcal_s TEST_CAL logic_drive
.save v(xdut.dbias_h) v(vcc)
* KLU, not the configuration's Sparse: 38 % faster on the macro with the extracted core, the same
* figures to 0.001 dB. Its operating point needs a 1e12 ohm shunt on every node (2.6 pA at 2.65 V)
* where switches leave nodes floating (the zero reading at fast_hot), and still failed 1 of 24
* mismatch seeds, so only the fixed-corner benches that set CI's length take it.
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* Steps of at most 1 ns; once the LO runs, the truncation-error control keeps them at a few ps.
tran 1n 3.05u 0 1n
wrdata vce_safety.dat all
meas tran dbias_on max v(xdut.dbias_h) from=3.012u to=3.016u
meas tran dbias_off max v(xdut.dbias_h) from=3.033u to=3.050u
meas tran vcc_mid avg v(vcc) from=3.012u to=3.016u
* (ngspice's comparison operators inside let expressions gave wrong results; if blocks do not)
let test_mode_seen = 0
if dbias_on > vcc_mid / 2
  if dbias_off < vcc_mid / 2
    let test_mode_seen = 1
  end
end
print test_mode_seen
.endc
