* two_tones.spice: the tones, solver and run of two_tone.sp and se_two_tone.sp, after the deck's rig.
* 275 and 325 MHz at tone_dbm each, available from the bench's 100 ohm IF source, which stays silent:
* the tones enter as Norton currents beside its 50 ohm halves, so the source impedance and DC blocks
* are the bench's own. Each tone starts as a cosine, its step cancelled by a PWL.
.param tone_dbm=-20 f1=275e6 f2=325e6
.param tone_amps={sqrt(8*100*1e-3*pwr(10,tone_dbm/10))/2/50}
Xtester TEST tester_volts

* IF TONES
I1p 0 xboard.xif.bp SIN(0 {tone_amps} {f1} 0 0 90)
I1pc 0 xboard.xif.bp PWL(0 {-tone_amps} 1p {-tone_amps} 6p 0)
I2p 0 xboard.xif.bp SIN(0 {tone_amps} {f2} 0 0 90)
I2pc 0 xboard.xif.bp PWL(0 {-tone_amps} 1p {-tone_amps} 6p 0)
I1n 0 xboard.xif.bn SIN(0 {-tone_amps} {f1} 0 0 90)
I1nc 0 xboard.xif.bn PWL(0 {tone_amps} 1p {tone_amps} 6p 0)
I2n 0 xboard.xif.bn SIN(0 {-tone_amps} {f2} 0 0 90)
I2nc 0 xboard.xif.bn PWL(0 {tone_amps} 1p {tone_amps} 6p 0)

* SAMPLE GRID
* Every corner of this triangle is a breakpoint, so from 10 ns on the solver lands exactly on each
* 5 ps sample time, and the FFT takes those points as they are.
Vgrid grid 0 PWL(0 0 5p 1 10p 0 r=0 td=10n)
Rgrid grid 0 1k

* The configuration's Sparse solver: with KLU the -15 dBm run at tt stopped at 43.6 ns with
* 'timestep too small' in the detector's npn13G2. At reltol 1e-5 the operating point at slow_cold
* needs a 1e12 ohm shunt on every node (2.4 pA at 2.35 V), as the test-mode benches have.
.option rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* Every 5 ps interval is solved with the same seven steps, 0.125 to 1.25 ps: tmax 1.25 ps, the
* breakpoint's own short first step, and trtol so large that the truncation error never shortens a
* step. Steps that follow the signal put their own error on the products: at -25 dBm a tone the
* IM3 products read 3 dB lower with variable steps at reltol 1e-5 than with these steps (2 dB at
* 3e-6), and moved 0.2 dB from these steps to half of them. reltol 1e-5 here alone tightens each
* step's Newton solution.
option reltol=1e-5
option trtol=1e6
tran 5p 50n 10n 1.25p
wrdata two_tone.dat v(rfload)
.endc
