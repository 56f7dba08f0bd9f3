* switching_runs.spice: the runs of switching.sp and se_switching.sp, after the deck's rig. The IF pads
* are driven at VBIF +- vd/2, once with vd = +10 mV and once with -10 mV, so the difference of the two
* runs is the switched input current alone, without the LO's own feedthrough; 3 ns to settle, then
* 2 LO periods. Writes switch_plus.dat and switch_minus.dat.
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
