* dvdd_absent: DVDD absent (0 V) while VCC is up at 2.65 V (the row sets vdd): TEST must stay off.
* The tester holds TEST at 0 V, then 1.0 V, then VCC, 10 ns each, through its 0 V sense source, with
* the IF and LO off; at 30 ns the IF and LO start with TEST still at VCC and run for 8 ns.
* test_leak_ua is the largest magnitude of the mean current into TEST over the last 5 ns of each level
* and of the LO's run. The logic pins are low (their driver is unpowered with DVDD).
.param vdd=2.65 dvdd=1.2
.param tone=0 dvdd_on=0 rst=0 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include ../spice/tabard_upmix.spice
.include board.spice
.include rig_pins.spice

* The IF and LO start late, at the last level only: their ps steps would cost 4 s a nanosecond at tt
* through all three levels.
Xboard VCC DVDD GND_DIE IFP IFN LOP LON RFOUT rfload vcc_ext dvdd_ext board sig_delay=30n
+ if_dbm={if_dbm} lo_dbm={lo_dbm}
Xdut VCC GND_DIE DVDD IFP IFN LOP LON RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL tabard_upmix
Vtester test_s 0 PWL(0 0 10n 0 10.1n 1.0 20n 1.0 20.1n {vdd})
Vsense test_s TEST 0
.control
* Steps of at most 100 ps; once the LO runs, the truncation-error control keeps them at a few ps.
tran 10p 38n 0 100p
meas tran leak0 avg i(vsense) from=5n to=10n
meas tran leak1 avg i(vsense) from=15n to=20n
meas tran leak2 avg i(vsense) from=25n to=30n
* TEST carries about 5 uA pk of 5.2, 4.6, 9.8 and 19.6 GHz from the supplies' bounce. Read it over
* 5 ns, whole periods of each; a shorter window reads their residue as a leak of up to 0.3 uA.
meas tran leak_lo avg i(vsense) from=33n to=38n
let test_leak_ua = 1e6 * max(max(abs(leak0), abs(leak1)), max(abs(leak2), abs(leak_lo)))
print test_leak_ua
.endc
.end
