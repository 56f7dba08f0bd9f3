* two_tone: the whole macro with two IF tones of equal available power, test off (a recorded run, not CI)
* 275 and 325 MHz at tone_dbm each, 4.9 GHz LO at 0 dBm; 10 ns to settle, then a 40 ns window on a
* fixed 5 ps grid, whole periods of every tone (two_tones.spice, measure/figures.py). Prints the RF
* tones, the IM3 products, the floor beside them, and OIP3 when both products stand 10 dB over it.
.param vdd=2.5 dvdd=1.2
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig.spice
.include two_tones.spice
.end
