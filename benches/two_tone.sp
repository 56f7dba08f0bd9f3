* two_tone: the whole macro with two IF tones of equal available power, test off (a recorded run, not CI)
* 275 and 325 MHz at tone_dbm each from the 100 ohm source, 4.9 GHz LO at 0 dBm; 25 ns to settle,
* then a 40 ns window, coherent on the 25 MHz grid (measure/figures.py). The products at -30 and
* -25 dBm a tone sit near -78 dBm whatever the drive and the settling (5 or 25 ns): the bench's
* floor. The bench's IF source is silent and the tones enter as Norton currents beside its 50 ohm
* halves, so the source impedance and DC blocks are the bench's own. Each tone starts as a
* cosine, its step cancelled by a PWL.
.param vdd=2.5 dvdd=1.2
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.param tone_dbm=-20 f1=275e6 f2=325e6
.param tone_amps={sqrt(8*100*1e-3*pwr(10,tone_dbm/10))/2/50}
.include rig.spice
Xtester TEST tester_volts

* IF tones
I1p 0 xboard.xif.bp SIN(0 {tone_amps} {f1} 0 0 90)
I1pc 0 xboard.xif.bp PWL(0 {-tone_amps} 1p {-tone_amps} 6p 0)
I2p 0 xboard.xif.bp SIN(0 {tone_amps} {f2} 0 0 90)
I2pc 0 xboard.xif.bp PWL(0 {-tone_amps} 1p {-tone_amps} 6p 0)
I1n 0 xboard.xif.bn SIN(0 {-tone_amps} {f1} 0 0 90)
I1nc 0 xboard.xif.bn PWL(0 {tone_amps} 1p {tone_amps} 6p 0)
I2n 0 xboard.xif.bn SIN(0 {-tone_amps} {f2} 0 0 90)
I2nc 0 xboard.xif.bn PWL(0 {tone_amps} 1p {tone_amps} 6p 0)

.control
set wr_singlescale
set wr_vecnames
tran 1p 65n 0 5p
wrdata two_tone.dat v(rfload)
.endc
.end
