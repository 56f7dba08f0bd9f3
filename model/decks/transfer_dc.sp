* transfer_dc: if_gm's differential current against its input
* The macro on its board with LO and IF off. The quad is held switched (bases at VBQ +- 0.3 V) and
* the IF pads are driven differentially about VBIF; CN is held at VCC.
* The quad's collector currents are the sum over its devices (quad.spice, written by the model).
.include header.spice
.include cells.spice
.param if_on=0 lo_on=0 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include $ROOT/benches/rig.spice
.include quad.spice
Xtester TEST tester_volts

* quad held switched
Ebp xdut.xcore.bp bp0 xdut.vbq 0 1
Vbp bp0 0 0.3
Ebn xdut.xcore.bn bn0 xdut.vbq 0 1
Vbn bn0 0 -0.3

* IF pads about VBIF
Vid vd 0 0
Bip ifp_dc 0 V=v(xdut.vbif)+v(vd)/2
Bin ifn_dc 0 V=v(xdut.vbif)-v(vd)/2
Rdcp ifp_dc IFP 1m
Rdcn ifn_dc IFN 1m

* CN held at VCC
Ecn xdut.cn cn0 VCC 0 1
Vcn cn0 0 0

* RFOUT's 50 ohm returned to its quiescent voltage, as the DC block holds it at RF
Rdc RFOUT rl 1e9
Vrl rl 0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let rfout_q = v(rfout)
alter vrl dc = rfout_q
alter rdc = 50
dc vid -0.5 0.5 0.002
wrdata ifgm_dc.dat QUAD_CURRENTS
.endc
.end
