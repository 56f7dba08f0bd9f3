* se_lo_balun: the single-ended LO macro with the IF off and test off, its LO at lo_freq (`--at
* lo_freq=F`) and 0 dBm available: the LO at the quad's bases and at the LO port, for the balun's
* balance and the port's return loss across the LO band (tools/characterise.py, lo-balun).
.param vdd=2.5 dvdd=1.2
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig_se.spice
Xtester TEST tester_volts
.control
set wr_singlescale
set wr_vecnames
* 4 ns settles the balance within 0.001 dB and 0.01 degree of a 15 ns run's (tt, 4.9 GHz); the post
* reads the last 10 LO periods.
tran 1p 6n 0 5p
let v_bp = v(xdut.xcore.bp)
let v_bn = v(xdut.xcore.bn)
let v_lo = v(lo)
let v_source = v(xboard.xlo.s)
wrdata se_lo_balun.dat v_bp v_bn v_lo v_source
.endc
.end
