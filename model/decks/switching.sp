* switching: the quad's commutation of a DC input current by the LO at 0 dBm
* The macro on its board, LO on, IF source off, through the runs of switching_runs.spice (s1 within
* 0.02 % of its value after 5 ns at slow_cold).
.include header.spice
.include cells.spice
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.param vd=0.01
.include $ROOT/benches/rig.spice
.include quad.spice
* KLU with a 1e12 ohm shunt, not the configuration's Sparse, to pay for the combiner run's time
.option klu rshunt=1e12
.include switching_runs.spice
.end
