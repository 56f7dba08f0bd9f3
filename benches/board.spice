* board.spice: the package, sources and loads around tabard-upmix in every bench (hand-written).
* From the architecture's pin table: VCC and DVDD each through a 1.5 nH + 0.15 ohm bond wire, GND
* through 0.1 nH (four downbonds of 0.4 nH); RF pads 100 fF + 46 fF ESD; IF and LO from 100 ohm
* differential sources at their available powers; RFOUT into 50 ohm through a 20 pF DC block; IREF
* 100 uA with 1 Mohm // 1 pF; TEST into a tester. The single-ended LO of tabard_upmix_se comes from
* a 50 ohm source, and its ground LO_GND goes to the board through two downbonds of its own. These
* are the bench's parts, outside the IP.

* One supply bond wire: EXT is the board, PAD the die.
.subckt bond_supply EXT PAD
L1 EXT mid 1.5n
R1 mid PAD 0.15
.ends bond_supply

* The ground downbonds: four of 0.4 nH and 0.15 ohm in parallel.
.subckt bond_ground PAD EXT
L1 PAD mid 0.1n
R1 mid EXT 0.0375
.ends bond_ground

* An RF pad's load: the pad's own 100 fF and its ESD's 46 fF (the kit's bondpad model is empty).
.subckt rf_pad PAD VSS
Cpad PAD VSS 100f
Cesd PAD VSS 46f
.ends rf_pad

* The IF source: 100 ohm differential (2 x 50 ohm), pavail_dbm available at freq, through 100 pF
* DC blocks (the chip sets the common mode). Open-circuit amplitude sqrt(8 R P): 28.3 mV pk at -30 dBm.
* It starts as a cosine, from an operating point with no IF: a cosine leaves almost none of its
* amplitude on the DC blocks (tau ~10 ns); a sine switched on at t = 0 leaves about 1/(w tau) of it,
* a differential offset that leaks the LO for tens of ns. ngspice takes the operating point from
* the source's value at t = 0, so a PWL in series cancels the cosine there and lets go in 5 ps.
.subckt if_source IFP IFN pavail_dbm=-30 freq=300e6 on=1 delay=0
Vp sp sp0 DC 0 SIN(0 {on*sqrt(8*100*1e-3*pwr(10,pavail_dbm/10))/2} {freq} {delay} 0 90)
Vp0 sp0 0 PWL(0 {-on*sqrt(8*100*1e-3*pwr(10,pavail_dbm/10))/2} {max(delay, 1p)} {-on*sqrt(8*100*1e-3*pwr(10,pavail_dbm/10))/2} {max(delay, 1p) + 5p} 0)
Vn sn sn0 DC 0 SIN(0 {-on*sqrt(8*100*1e-3*pwr(10,pavail_dbm/10))/2} {freq} {delay} 0 90)
Vn0 sn0 0 PWL(0 {on*sqrt(8*100*1e-3*pwr(10,pavail_dbm/10))/2} {max(delay, 1p)} {on*sqrt(8*100*1e-3*pwr(10,pavail_dbm/10))/2} {max(delay, 1p) + 5p} 0)
Rp sp bp 50
Rn sn bn 50
Cp bp IFP 100p
Cn bn IFN 100p
.ends if_source

* The LO source: 100 ohm differential at 0 V DC (the pads sit at 0 V), 0.894 V pk open circuit at 0 dBm.
.subckt lo_source LOP LON pavail_dbm=0 freq=4.9e9 on=1 delay=0
Vp sp 0 DC 0 SIN(0 {on*sqrt(8*100*1e-3*pwr(10,pavail_dbm/10))/2} {freq} {delay})
Vn sn 0 DC 0 SIN(0 {-on*sqrt(8*100*1e-3*pwr(10,pavail_dbm/10))/2} {freq} {delay})
Rp sp LOP 50
Rn sn LON 50
.ends lo_source

* The single-ended LO source: 50 ohm at 0 V DC, 0.632 V pk open circuit at 0 dBm.
.subckt lo_source_se LO pavail_dbm=0 freq=4.9e9 on=1 delay=0
V1 s 0 DC 0 SIN(0 {on*sqrt(8*50*1e-3*pwr(10,pavail_dbm/10))} {freq} {delay})
R1 s LO 50
.ends lo_source_se

* LO_GND's downbonds: two of 0.4 nH and 0.15 ohm in parallel. The LO pads sit on their own edge of
* the die, away from VSS's four, so no mutual inductance to them is modelled.
.subckt bond_lo_ground PAD EXT
L1 PAD mid 0.2n
R1 mid EXT 0.075
.ends bond_lo_ground

* The RF load: a 20 pF DC block into 50 ohm; LOAD is the node across the 50 ohm.
.subckt rf_load RFOUT LOAD
Cblock RFOUT LOAD 20p
Rload LOAD 0 50
.ends rf_load

* The reference current: 100 uA into IREF, with the source's 1 Mohm // 1 pF. late and lost move
* its start (it rises in 1 ns from `late`) and its end (it falls in 1 ns from `lost`, if > 0).
.subckt iref_source IREF iref=100u late=0 lost=0
I1 0 IREF PWL(0 {late > 0 ? 0 : iref} {max(late, 1p)} {late > 0 ? 0 : iref} {max(late, 1p) + 1n} {iref}
+ {lost > 0 ? lost : 1} {iref} {lost > 0 ? lost + 1n : 1.001} {lost > 0 ? 0 : iref})
R1 IREF 0 1meg
C1 IREF 0 1p
.ends iref_source

* A tester reading a voltage on TEST: 1 Mohm // 50 pF.
.subckt tester_volts TEST
R1 TEST 0 1meg
C1 TEST 0 50p
.ends tester_volts

* A logic driver: a 1.2 V CMOS source with 100 ps edges is the deck's PWL; this is its 50 ohm.
.subckt logic_drive SRC PIN
R1 SRC PIN 50
.ends logic_drive

* The board's supplies, ground and RF load, shared by both macros' boards. Its VSS is the die's
* ground pad (the architecture's GND pin), which the decks name GND_DIE. No node of the project is
* named gnd: ngspice takes that name for node 0 everywhere, subcircuit ports too, which would short
* the downbonds. The deck drives VCC_EXT and DVDD_EXT (the supplies outside the bond wires) and the
* logic sources, and instantiates the macro as xdut.
.subckt board_body VCC DVDD VSS RFOUT RFLOAD VCC_EXT DVDD_EXT
Xbvcc VCC_EXT VCC bond_supply
Xbdvdd DVDD_EXT DVDD bond_supply
Xbgnd VSS 0 bond_ground
Xprf RFOUT VSS rf_pad
Xload RFOUT RFLOAD rf_load
.ends board_body

* The differential macro's board.
*   if_on, lo_on: 1 or 0; lo_freq: the LO frequency; sig_delay: when IF and LO start; if_start:
*   when the IF starts, if later.
.subckt board VCC DVDD VSS IFP IFN LOP LON RFOUT RFLOAD VCC_EXT DVDD_EXT
+ if_on=1 lo_on=1 lo_freq=4.9e9 if_dbm=-30 lo_dbm=0 sig_delay=0 if_start=0
Xbody VCC DVDD VSS RFOUT RFLOAD VCC_EXT DVDD_EXT board_body
Xif IFP IFN if_source pavail_dbm={if_dbm} freq=300e6 on={if_on} delay={max(sig_delay, if_start)}
Xpifp IFP VSS rf_pad
Xpifn IFN VSS rf_pad
Xlo LOP LON lo_source pavail_dbm={lo_dbm} freq={lo_freq} on={lo_on} delay={sig_delay}
Xplop LOP VSS rf_pad
Xplon LON VSS rf_pad
.ends board

* The single-ended macro's board, with the same parameters. The LO pad's ESD and the shield under it return to LO_GND, so its
* 146 fF carries no LO into VSS; LO_GND's two pads, on either side of LO, load LO_GND against VSS
* (the substrate, and the diodes between the two grounds) as RF pads do.
.subckt board_se VCC DVDD VSS IFP IFN LO LO_GND RFOUT RFLOAD VCC_EXT DVDD_EXT
+ if_on=1 lo_on=1 lo_freq=4.9e9 if_dbm=-30 lo_dbm=0 sig_delay=0 if_start=0
Xbody VCC DVDD VSS RFOUT RFLOAD VCC_EXT DVDD_EXT board_body
Xif IFP IFN if_source pavail_dbm={if_dbm} freq=300e6 on={if_on} delay={max(sig_delay, if_start)}
Xpifp IFP VSS rf_pad
Xpifn IFN VSS rf_pad
Xlo LO lo_source_se pavail_dbm={lo_dbm} freq={lo_freq} on={lo_on} delay={sig_delay}
Xplo LO LO_GND rf_pad
Xblg LO_GND 0 bond_lo_ground
Xplg1 LO_GND VSS rf_pad
Xplg2 LO_GND VSS rf_pad
.ends board_se
