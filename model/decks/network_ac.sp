* network_ac: the combiner nodes' impedance matrix, the follower's gain and the IF input
* The macro on its board with LO and IF off, so the quad sits balanced at its operating point. AC
* currents go into CP and CN in turn (with the two L_S in place), then differentially into the IF pads.
.include header.spice
.include cells.spice
.param if_on=0 lo_on=0 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include $ROOT/benches/rig.spice
Xtester TEST tester_volts

Icp 0 xdut.xcore.cp DC 0 AC 0
Icn 0 xdut.cn DC 0 AC 0
Iifp 0 IFP DC 0 AC 0
Iifn IFN 0 DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print v(xdut.vbq) v(xdut.xbias.en) > network_op.txt
alter icp acmag = 1
ac lin 51 4e9 6.5e9
wrdata inject_cp.dat v(xdut.xcore.cp) v(xdut.cn) v(rfload)
alter icp acmag = 0
alter icn acmag = 1
ac lin 51 4e9 6.5e9
wrdata inject_cn.dat v(xdut.xcore.cp) v(xdut.cn) v(rfload)
alter icn acmag = 0
alter iifp acmag = 1
alter iifn acmag = 1
ac lin 1 300e6 300e6
wrdata inject_if.dat v(ifp) v(ifn)
.endc
.end
