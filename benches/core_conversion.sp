* core_conversion: the drawn core gm_core (extracted) converting the 300 MHz IF to 5.2 GHz on the
* combiner node CN, with its neighbours as in the macro: lo_in, the ind_q10 inductors and the trap,
* ef_buf into the RF pad and load, the bias block and decap, on the board's sources, pads and bond
* wires (upmix_core.spice, test off). 5 ns to settle, then a 10 ns coherent window. Prints cn_gain_db
* (CN's 5.2 GHz voltage as power in 50 ohm over the -30 dBm available IF) and gain_db at RFOUT.
.param vdd=2.5 dvdd=1.2
.include ../spice/upmix_core.spice
.include ../spice/ind_q10.spice
.include ../build/xschem/lo_in.spice
.include ../build/xschem/ef_buf.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/decap.spice
.include board.spice
Vvcc vcc_ext 0 {vdd}
Vdvdd dvdd_ext 0 {dvdd}
Xboard VCC DVDD VSS IFP IFN LOP LON RFOUT rfload vcc_ext dvdd_ext board
Xiref IREF iref_source
Xcore IFP IFN LOP LON RFOUT CN VBIF VTAIL VBQ VSINK VCC VSS upmix_core
Xbias IREF VCC VSS VTAIL VBIF VBQ VSINK VCAS VDB IREP bias
Xdecap VCC DVDD VSS decap
.control
set wr_singlescale
set wr_vecnames
tran 1p 15n 0 5p
wrdata core_conversion.dat v(rfload) v(cn)
.endc
.end
