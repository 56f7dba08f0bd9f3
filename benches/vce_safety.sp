* vce_safety: the peak collector-emitter voltage of every npn13G2 of the macro in transient, at
* VCC 2.65 V (the row sets vdd), with the specification's IF and LO (if_dbm, lo_dbm: available
* powers). Sequence, from all supplies off:
*    0-1 us       VCC and DVDD ramp up; IF, LO and IREF off (coarse steps)
*    1.5 us       IREF arrives late (second review of the plan, case 2)
*    3.000 us     IF and LO on, to the end (the timestep falls to a few ps)
*    3.008 us     test mode entered: TEST_EN high (detector); 3.016 us TEST_SEL high (replica);
*    3.023 us     TEST_SEL low; 3.030 us TEST_EN low (test mode left)
*    3.035 us     IREF lost, to the end at 3.050 us
* Prints vce_peak_v (measure/figures.py over every device that tools/hbt_probes.py lists) and
* test_mode_seen: 1 if the VCC-side detector enable rose above VCC/2 in test mode and fell after.
.param vdd=2.65 dvdd=1.2
.param if_dbm=-30 lo_dbm=0
.include ../spice/tabard_upmix.spice
.include board.spice
.include ../build/benches/hbt_probes.spice
Vvcc vcc_ext 0 PWL(0 0 1u {vdd})
Vdvdd dvdd_ext 0 PWL(0 0 1u {dvdd})
Xboard VCC DVDD GND_DIE IFP IFN LOP LON RFOUT rfload vcc_ext dvdd_ext board sig_delay=3u
+ if_dbm={if_dbm} lo_dbm={lo_dbm}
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
Xdut VCC GND_DIE DVDD IFP IFN LOP LON RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL tabard_upmix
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
.end
