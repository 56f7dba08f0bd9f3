* powerup: peak npn13G2 collector-emitter voltage with a fast VCC ramp, at VCC 2.65 V
.param vdd=2.65 dvdd=1.2 ramp=10n cycle=0 off=0.5u
.include ../spice/tabard_upmix.spice
.include board.spice
.include ../build/benches/hbt_probes.spice

* SUPPLIES
* VCC and DVDD rise together from 0 in {ramp}; ramps up to 150 ns keep the sequence below.
* A dropout (cycle=1): they rise in 10 ns, fall in 100 ns at 1 us, stay off for {off} and come
* back in {ramp}, with IREF present throughout and the IF and LO off, so the bias starts again
* from the charge that its working state left on its nodes.
.param down=1u back={down+100n+off} first={cycle?10n:ramp}
.csparam tstop = {cycle ? back + ramp + 60n : (ramp < 50n ? 150n : 330n)}
Vvcc vcc_ext 0 PWL(0 0 {first} {vdd} {down} {vdd} {down + 100n} {cycle ? 0 : vdd} {back} {cycle ? 0 : vdd} {back + ramp} {vdd})
Vdvdd dvdd_ext 0 PWL(0 0 {first} {dvdd} {down} {dvdd} {down + 100n} {cycle ? 0 : dvdd} {back} {cycle ? 0 : dvdd} {back + ramp} {dvdd})

* SIGNALS
* Without a dropout, IREF arrives late at 200 ns and is lost at 325 ns; IF and LO run from 300 ns
* to the end at 330 ns.
* Ramps under 50 ns end at 150 ns, before IREF arrives: those late events find VCC settled whatever
* the ramp, and the 100 ns ramps run them at every corner. (At 003ec52, `make powerup`, the 10 ns
* runs peaked 0.006 to 0.012 V under the 100 ns runs after 150 ns, and under their own ramp peaks.)
Xboard VCC DVDD GND_DIE IFP IFN LOP LON RFOUT rfload vcc_ext dvdd_ext board sig_delay=300n
+ if_on={1 - cycle} lo_on={1 - cycle}
Xiref IREF iref_source late={cycle ? 0 : 200n} lost={cycle ? 0 : 325n}
Xtester TEST tester_volts

* TEST-MODE PINS
Vrst rst_s 0 PWL(0 0 {first} {dvdd} {down} {dvdd} {down + 100n} {cycle ? 0 : dvdd} {back} {cycle ? 0 : dvdd} {back + ramp} {dvdd})
Xdrst rst_s RST_N logic_drive
Vten ten_s 0 0
Xdten ten_s TEST_EN logic_drive
Vtsel tsel_s 0 0
Xdtsel tsel_s TEST_SEL logic_drive
Vtcal tcal_s 0 0
Xdtcal tcal_s TEST_CAL logic_drive

Xdut VCC GND_DIE DVDD IFP IFN LOP LON RFOUT IREF TEST RST_N TEST_EN TEST_SEL TEST_CAL tabard_upmix
.save v(vcc) v(xdut.vbq) v(xdut.vbif) v(xdut.vtail) v(xdut.vdb) v(xdut.xbias.en) v(xdut.xbias.kick)

.control
set wr_singlescale
set wr_vecnames
* Steps of at most 0.5 ns put 20 points on the fastest ramp; the LO shortens them from 300 ns.
tran 0.1n $&tstop 0 0.5n
wrdata powerup.dat all
.endc
.end
