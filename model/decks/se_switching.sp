* se_switching: the quad's commutation of a DC input current by the LO at 0 dBm through lo_balun
* The single-ended LO macro on its board (rig_se.spice), LO from its 50 ohm source, IF source off;
* otherwise the switching deck: the IF pads at VBIF +- vd/2, vd = +10 mV and then -10 mV, 3 ns to
* settle (s1 within 0.03 % of its value after 5 ns at tt and at slow_cold), then 2 LO periods.
.include header.spice
.include cells.spice
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.param vd=0.01
.include $ROOT/benches/rig_se.spice
.include quad.spice
Xtester TEST tester_volts

Bip ifp_dc 0 V=v(xdut.vbif)+vd/2
Bin ifn_dc 0 V=v(xdut.vbif)-vd/2
Rdcp ifp_dc IFP 1m
Rdcn ifn_dc IFN 1m

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1p 3.40816e-9 0 2p
wrdata se_switch_plus.dat QUAD_CURRENTS
alterparam vd=-0.01
reset
tran 1p 3.40816e-9 0 2p
wrdata se_switch_minus.dat QUAD_CURRENTS
.endc
.end
