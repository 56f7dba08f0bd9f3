* stability: the output stage's kick response. LO and IF off, test off; a 1 mA, 50 ps current kick
* into the combiner's output node CN at 2 ns; the envelope of the ringing on CN 3 ns after the kick
* over the envelope at the kick (measure/figures.py). Prints decay_ratio.
.param vdd=2.5 dvdd=1.2
.param if_on=0 lo_on=0 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
Xtester TEST tester_volts
* The kick: a bench current source (through a 0 V sense source) into CN, 20 ps edges.
Ikick 0 kick_n PULSE(0 1m 2n 20p 20p 30p 1)
Vkick kick_n xdut.cn 0
.control
set wr_singlescale
set wr_vecnames
tran 1p 7n 0 2p
let v_cn = v(xdut.cn)
wrdata stability.dat v_cn i(vkick)
.endc
.end
