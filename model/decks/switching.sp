* switching: the quad's commutation of a DC input current by the LO at 0 dBm
* The macro on its board, LO on, IF source off; the IF pads are driven at VBIF +- vd/2, once with
* vd = +10 mV and once with -10 mV, so the difference of the two runs is the switched input current
* alone, without the LO's own feedthrough. 3 ns to settle (s1 within 0.02 % of its value after
* 5 ns at slow_cold), then 2 LO periods.
.include header.spice
.include cells.spice
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.param vd=0.01
.include $ROOT/benches/rig.spice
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
wrdata switch_plus.dat QUAD_CURRENTS
alterparam vd=-0.01
reset
tran 1p 3.40816e-9 0 2p
wrdata switch_minus.dat QUAD_CURRENTS
.endc
.end
