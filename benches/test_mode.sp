* test_mode: the test-mode procedure of the datasheet, reading only the TEST pin, against the
* conversion gain with test off at the same corner. LO on throughout; the tester reads TEST into
* 1 Mohm // 50 pF. Runs, each from its own operating point:
*   gain       test off, IF on, LO 4.9 GHz: the 5.2 GHz power into 50 ohm (tm_gain.dat)
*   d49_on     detector (TEST_EN), IF on,  LO 4.9 GHz: 5.2 GHz wanted, 4.6 GHz image
*   d49_off    detector,           IF off, LO 4.9 GHz
*   d55_on     detector,           IF on,  LO 5.5 GHz: 5.2 GHz as the lower sideband, 5.8 GHz image
*   d55_off    detector,           IF off, LO 5.5 GHz
*   ref        reference branch (TEST_CAL), IF off, LO 4.9 GHz
*   zero       follower offset (TEST_SEL and TEST_CAL), IF off, LO 4.9 GHz
* Each detector reading is the mean of TEST over the last {twin} of a {tread} run. The readings go
* to readings.txt, and measure/testmode.py makes the gain estimate (estimate_error_db).
.param vdd=2.5 dvdd=1.2
.param if_on=1 lo_on=1 lo_freq=4.9e9 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0
.include rig.spice
Xtester TEST tester_volts
.control
set wr_singlescale
set wr_vecnames
let tread = 80e-9
let twin = 10e-9
let tfrom = tread - twin
* The conversion gain, test off.
tran 1p 15n 0 5p
wrdata tm_gain.dat v(rfload)
echo "* test_mode readings on TEST, volts" > readings.txt
* The detector, LO 4.9 GHz, IF on and off.
alterparam ten=1
reset
tran 10p $&tread 0 5p
meas tran d49_on avg v(test) from=$&tfrom to=$&tread
echo "d49_on = $&d49_on" >> readings.txt
wrdata tm_settle.dat v(test)
alterparam if_on=0
reset
tran 10p $&tread 0 5p
meas tran d49_off avg v(test) from=$&tfrom to=$&tread
echo "d49_off = $&d49_off" >> readings.txt
* The detector, LO 5.5 GHz, IF on and off.
alterparam lo_freq=5.5e9
alterparam if_on=1
reset
tran 10p $&tread 0 5p
meas tran d55_on avg v(test) from=$&tfrom to=$&tread
echo "d55_on = $&d55_on" >> readings.txt
alterparam if_on=0
reset
tran 10p $&tread 0 5p
meas tran d55_off avg v(test) from=$&tfrom to=$&tread
echo "d55_off = $&d55_off" >> readings.txt
* The reference branch and the follower offset, LO 4.9 GHz, IF off.
alterparam lo_freq=4.9e9
alterparam tcal=1
reset
tran 10p 20n 0 5p
meas tran ref avg v(test) from=10n to=20n
echo "ref = $&ref" >> readings.txt
alterparam tsel=1
reset
tran 10p 20n 0 5p
meas tran zero avg v(test) from=10n to=20n
echo "zero = $&zero" >> readings.txt
.endc
.end
