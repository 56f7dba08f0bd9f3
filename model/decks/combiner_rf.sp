* combiner_rf: CN's 5.2 GHz voltage against the quad's 300 MHz input current, the LO switching
* The macro on its board, LO on at 0 dBm, IF source off. The if_gm's collectors keep their DC, and
* an ideal 300 MHz current enters the quad's emitters (EP, EN) from combiner_drive.spice, written by
* the model: its level steps up four times, each step a raised cosine of half an IF period from a
* zero of the current, then one period to settle and one period that the model reads.
.include header.spice
.include cells.spice
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include $ROOT/benches/rig.spice
.include combiner_drive.spice
Xtester TEST tester_volts

* KLU with a 1e12 ohm shunt, not the configuration's Sparse: this run is the model's longest, and a
* run that fails stops the model bench.
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* A fixed 2 ps step: trtol so large that the truncation error never shortens a step, and a tighter
* reltol for each step's Newton solution. With the configuration's variable steps the solver's own
* phase error moved with the level by up to a degree (0.3 degree at reltol 1e-5), as much as the
* circuit's own change; with fixed 2 ps or 1 ps steps the curves agree to 0.2 degree and 0.01 dB.
option reltol=1e-5
option trtol=1e6
tran 1p 41.6666667n 0 2p
wrdata combiner_rf.dat v(xdut.cn)
.endc
.end
