* power: mean power from VCC and DVDD (outside the bond wires) over the last 10 ns of a transient,
* test off, IF and LO on. Prints power_mw, vcc_mw, dvdd_mw.
.param vdd=2.5 dvdd=1.2
.param if_on=1 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
Xtester TEST tester_volts
.control
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 5p
wrdata power.dat v(vcc_ext) i(vvcc) v(dvdd_ext) i(vdvdd)
.endc
.end
