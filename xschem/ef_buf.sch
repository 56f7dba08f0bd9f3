v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ef_buf: emitter follower to the RF pad} -560 -460 0 0 0.4 0.4 {}
T {IN is the combiner node CN (DC = VCC through L_S). OUT is the RF pad (DC ~VCC - 0.87 V), driving 50 ohm
through the bench's DC block with 146 fF of pad and ESD. Six npn13G2 of Nx 2 share 8 mA from an sg13_hv sink
of 80 VSINK units. The 27 ohm back-termination from the emitters E to the pad carries no DC, as the sink is on E.} -560 -410 0 0 0.2 0.2 {}
C {ipin.sym} -560 0 0 0 {name=p0 lab=IN}
C {opin.sym} 560 80 0 0 {name=p1 lab=OUT}
C {ipin.sym} -560 220 0 0 {name=p2 lab=VSINK}
C {iopin.sym} -560 -200 0 1 {name=p3 lab=VCC}
C {iopin.sym} -560 320 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} -360 0 3 0 {name=RSTOP
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=2u
l=0.9u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QF[1..6]
model=npn13G2
spiceprefix=X
Nx=2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MSINK
model=sg13_hv_nmos
spiceprefix=X
ng=2
m=80
w=10u
l=1u}
C {sg13g2_pr/rppd.sym} 240 80 3 0 {name=RBT
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=10u
l=0.77u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cpara.sym} -460 30 0 0 {name=CW_IN
model=cparasitic
spiceprefix=X
C=5f}
C {sg13g2_pr/cap_cpara.sym} -160 30 0 0 {name=CW_BI
model=cparasitic
spiceprefix=X
C=5f}
C {sg13g2_pr/cap_cpara.sym} 120 110 0 0 {name=CW_E
model=cparasitic
spiceprefix=X
C=15f}
C {sg13g2_pr/cap_cpara.sym} 440 110 0 0 {name=CW_OUT
model=cparasitic
spiceprefix=X
C=5f}
C {sg13g2_pr/cap_cpara.sym} -200 250 0 0 {name=CW_VS
model=cparasitic
spiceprefix=X
C=10f}
T {base stopper 151 ohm: keeps the input resistance
positive above the tank's resonance; 15-30 ohm
oscillated at 13.5 GHz, ~67 ohm rang at 14.6 GHz,
2x that onset costs ~0.5 dB} -480 -180 0 0 0.2 0.2 {}
T {QF1..QF6, each Nx 2 at 1.33 mA
(near peak fT 270 GHz): re+RE ~5 ohm,
small against RBT and the 50 ohm load} 120 -120 0 0 0.2 0.2 {}
T {80 units of the VSINK reference (100 uA each):
8 mA, VSS-referenced; hv as E sits at ~1.6 V;
saturated above 0.5 V} 120 180 0 0 0.2 0.2 {}
T {27 ohm (7 + 260 x 0.77/10) back-termination:
3.5 dB lower at RFOUT, the if_gm offset's LO
leakage too; output near 32 ohm for the
50 ohm load; RF current only, ~0.7 mA pk} 290 -40 0 0 0.2 0.2 {}
T {wire loads: IN 40 um, BI over the six
devices, E and VSINK over the sink array,
OUT from RBT to the pad} -560 120 0 0 0.2 0.2 {}
N -560 -200 20 -200 {lab=VCC}
N 20 -200 20 -30 {lab=VCC}
N -560 0 -460 0 {lab=IN}
N -460 0 -390 0 {lab=IN}
N -460 60 -460 80 {lab=VSS}
C {lab_pin.sym} -460 80 0 0 {name=l1 sig_type=std_logic lab=VSS}
N -330 0 -240 0 {lab=BI}
N -240 0 -160 0 {lab=BI}
N -160 0 -20 0 {lab=BI}
C {lab_wire.sym} -240 0 0 0 {name=l2 sig_type=std_logic lab=BI}
N -160 60 -160 80 {lab=VSS}
C {lab_pin.sym} -160 80 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 80 0 {lab=VSS}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 20 30 20 80 {lab=E}
N 20 80 20 190 {lab=E}
N 20 80 70 80 {lab=E}
N 70 80 120 80 {lab=E}
N 120 80 210 80 {lab=E}
C {lab_wire.sym} 70 80 0 0 {name=l5 sig_type=std_logic lab=E}
N 120 140 120 160 {lab=VSS}
C {lab_pin.sym} 120 160 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 270 80 440 80 {lab=OUT}
N 440 80 560 80 {lab=OUT}
N 440 140 440 160 {lab=VSS}
C {lab_pin.sym} 440 160 0 0 {name=l7 sig_type=std_logic lab=VSS}
N -560 220 -200 220 {lab=VSINK}
N -200 220 -20 220 {lab=VSINK}
N -200 280 -200 320 {lab=VSS}
N -560 320 -200 320 {lab=VSS}
N -200 320 20 320 {lab=VSS}
N 20 250 20 320 {lab=VSS}
N 20 220 30 220 {lab=VSS}
N 30 220 30 250 {lab=VSS}
N 30 250 20 250 {lab=VSS}
