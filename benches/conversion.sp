* conversion: the whole macro, test off: RF power at 5.2 GHz into 50 ohm over -30 dBm available IF.
* 300 MHz IF x 4.9 GHz LO; 5 ns to settle, then a 10 ns coherent window (measure/figures.py).
* Prints gain_db (rows function_tt and conversion_gain), rf_dbm, lo_leak_dbm, image_dbm.
.param vdd=2.5 dvdd=1.2
.param if_on=1 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
Xtester TEST tester_volts
.control
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 5p
wrdata conversion.dat v(rfload)
.endc
.end
