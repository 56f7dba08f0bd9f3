* follower_rf: the follower's large-signal gain at 5.2 GHz, CN driven at set amplitudes
* The macro on its board with LO and IF off; CN is held at VCC plus a 5.2 GHz sine, so the follower
* sees its own load (pad, DC block, 50 ohm) at the RF frequency. 14 periods, the last two read.
.include header.spice
.include cells.spice
.param if_on=0 lo_on=0 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.param amp=0.05
.include $ROOT/benches/rig.spice
Xtester TEST tester_volts
Ecn xdut.cn cn0 VCC 0 1
Vcn cn0 0 SIN(0 {amp} 5.2e9)

* KLU with a 1e12 ohm shunt, not the configuration's Sparse, to pay for the combiner run's time
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach a 0.02 0.2 0.35 0.5 0.6 0.7 0.8
alterparam amp=$a
reset
tran 1p 2.69231e-9 0 2p
wrdata follower_rf_$a v(xdut.cn) v(rfload)
end
.endc
.end
