* se_two_tone: the single-ended LO macro with two IF tones of equal available power, test off (a
* recorded run, not CI). The tones, the 40 ns window on its fixed 5 ps grid and the figures are
* two_tone.sp's (two_tones.spice); the LO comes from its 50 ohm source through the on-chip balun.
.param vdd=2.5 dvdd=1.2
.param if_on=0 lo_on=1 lo_freq=4.9e9 if_start=0 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0 if_dbm=-30 lo_dbm=0
.include rig_se.spice
.include two_tones.spice
.end
