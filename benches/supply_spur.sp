* supply_spur: a 10 mV, 100 MHz tone on VCC outside the bond wire; the highest spur at 4.8, 5.0,
* 5.1 or 5.3 GHz at RFOUT in dBc of the wanted 5.2 GHz tone. Test off, IF and LO on.
.param vdd=2.5 dvdd=1.2
.param if_on=1 lo_on=1 lo_freq=4.9e9 if_start=0 tone=10m dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
Xtester TEST tester_volts
.control
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 5p
wrdata supply_spur.dat v(rfload)
.endc
.end
