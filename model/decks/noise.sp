* noise: output noise at RFOUT with the quad held switched, for the noise figure estimate
* LO off and the quad's bases at VBQ +- 0.3 V, so one pair carries the IF current straight through;
* a differential AC current into the IF pads gives the path's transimpedance at the same frequency.
.include header.spice
.include cells.spice
.param if_on=0 lo_on=0 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include $ROOT/benches/rig.spice
Xtester TEST tester_volts

Ebp xdut.xcore.bp bp0 xdut.vbq 0 1
Vbp bp0 0 0.3
Ebn xdut.xcore.bn bn0 xdut.vbq 0 1
Vbn bn0 0 -0.3
Iifp 0 IFP DC 0 AC 1
Iifn IFN 0 DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 1 5.2e9 5.2e9
wrdata noise_path.dat v(rfload)
noise v(rfload) iifp lin 1 5.2e9 5.2e9
setplot noise1
wrdata noise_out.dat onoise_spectrum
.endc
.end
