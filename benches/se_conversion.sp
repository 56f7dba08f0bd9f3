* se_conversion: the single-ended LO macro, test off, one run a corner: RF power at 5.2 GHz into 50 ohm
* over -30 dBm available IF, the LO leak and LO harmonics at RFOUT, and at 4.9 GHz the die's VSS
* against the board, the LO at the quad's bases and the LO port's reflection. 5 ns to settle, then a
* 10 ns coherent window (measure/figures.py). Prints gain_db, isolation_db, lo2_dbc, vss_lo_mv,
* bases_cm_mv, bases_imbalance_db, bases_phase_error_deg and lo_return_loss_db.
.param vdd=2.5 dvdd=1.2
.param if_on=1 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig_se.spice
Xtester TEST tester_volts
.control
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 5p
let v_vss = v(gnd_die)
let v_bp = v(xdut.xcore.bp)
let v_bn = v(xdut.xcore.bn)
let v_lo = v(lo)
let v_source = v(xboard.xlo.s)
wrdata se_conversion.dat v(rfload) v_vss v_bp v_bn v_lo v_source
.endc
.end
