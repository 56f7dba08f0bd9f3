* sparams: small-signal port data of the IF input and the RF output at the operating point, test off
* An AC analysis cannot switch the quad, so the LO source stays attached at 0 V and the quad sits
* balanced, each device at a quarter of the tail. The IF source is off, which leaves its two 50 ohm
* resistors and 100 pF DC blocks on IFP and IFN; RFOUT keeps its 20 pF block into 50 ohm.
* Three AC sweeps (10 MHz to 12 GHz in 10 MHz steps) each drive one port with 1 A into the board
* side of its DC block, the Norton form of a source behind the board's own 50 ohm. Each writes the
* port voltages on both sides of the blocks (measure/ports.py builds the networks).
.param vdd=2.5 dvdd=1.2
.param if_on=0 lo_on=0 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
Xtester TEST tester_volts

* PORT DRIVES
* xboard.xif.bp and bn are the IF source's nodes between its 50 ohm resistors and its DC blocks.
Iport1 0 xboard.xif.bp DC 0 AC 1
Iport2 0 xboard.xif.bn DC 0 AC 0
Iport3 0 rfload DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames

ac lin 1200 10e6 12e9
wrdata sparams_drive1.dat v(xboard.xif.bp) v(xboard.xif.bn) v(rfload) v(ifp) v(ifn) v(rfout)

alter iport1 acmag=0
alter iport2 acmag=1
ac lin 1200 10e6 12e9
wrdata sparams_drive2.dat v(xboard.xif.bp) v(xboard.xif.bn) v(rfload) v(ifp) v(ifn) v(rfout)

alter iport2 acmag=0
alter iport3 acmag=1
ac lin 1200 10e6 12e9
wrdata sparams_drive3.dat v(xboard.xif.bp) v(xboard.xif.bn) v(rfload) v(ifp) v(ifn) v(rfout)
.endc
.end
