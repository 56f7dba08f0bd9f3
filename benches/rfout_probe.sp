* rfout_probe: S22 at 5.2 GHz with the LO switching, as a check of the sparams bench's balanced quad
* LO on at 0 dBm, IF off, test off. A 5.2 GHz probe of -30 dBm available is driven into the board
* side of RFOUT's DC block as 0.4 mA beside the board's 50 ohm load (the Norton form of a 20 mV pk
* source behind 50 ohm). measure/ports.py takes the probe's phasors over the last 10 ns, which are
* coherent with the probe and every LO harmonic.
.param vdd=2.5 dvdd=1.2
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
Xtester TEST tester_volts

* PROBE
Iprobe 0 probe_n SIN(0 0.4m 5.2e9)
Vprobe probe_n rfload 0

.control
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 5p
wrdata rfout_probe.dat v(rfout) v(rfload) i(vprobe)
.endc
.end
