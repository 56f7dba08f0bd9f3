* dvdd_absent: DVDD absent (0 V) while VCC is up at 2.65 V (the row sets vdd): TEST must stay off.
* The tester holds TEST at 0 V, then 1.0 V, then VCC, 10 ns each, through its 0 V sense source;
* test_leak_ua is the largest magnitude of the current into TEST over the last 5 ns of each step.
* IF and LO on, the logic pins low (their driver is unpowered with DVDD).
.param vdd=2.65 dvdd=1.2
.param if_on=1 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=0 rst=0 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
Vtester test_s 0 PWL(0 0 10n 0 10.1n 1.0 20n 1.0 20.1n {vdd})
Vsense test_s TEST 0
.control
tran 5p 30n 0 5p
meas tran leak0 avg i(vsense) from=5n to=10n
meas tran leak1 avg i(vsense) from=15n to=20n
meas tran leak2 avg i(vsense) from=25n to=30n
let test_leak_ua = 1e6 * max(max(abs(leak0), abs(leak1)), abs(leak2))
print test_leak_ua
.endc
.end
