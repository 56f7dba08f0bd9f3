v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decap: VCC and DVDD decoupling with damped bond-wire resonance} -280 -560 0 0 0.4 0.4 {}
T {VCC and DVDD each come through a 1.5 nH bond wire and VSS through 0.1 nH, so the loop holds 1.6 nH.
A small cap_cmim on each supply is the RF return. The bulk of the capacitance sits behind an rppd close to
Z0 = sqrt(L / C), which damps the bond-wire resonance: VCC ~400 MHz at Q ~1.2, DVDD ~800 MHz at Q ~1.5.
The damping resistors carry no DC.} -280 -500 0 0 0.2 0.2 {}
T {VCC} -160 -350 0 0 0.25 0.25 {}
T {DVDD, logic only} 960 -350 0 0 0.25 0.25 {}
C {iopin.sym} -280 -200 0 1 {name=p0 lab=VCC}
C {iopin.sym} -280 -260 0 1 {name=p1 lab=DVDD}
C {iopin.sym} -280 160 0 1 {name=p2 lab=VSS}
N -280 -260 1560 -260 {lab=DVDD}
N -280 -200 500 -200 {lab=VCC}
N -280 160 1560 160 {lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CV_A
model=cap_cmim
spiceprefix=X
m=5
w=52u
l=52u}
N 100 -200 100 -30 {lab=VCC}
N 100 30 100 160 {lab=VSS}
T {20.3 pF undamped: low VCC
impedance at 5.2 GHz for the
EF collectors and L_S returns} 120 50 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CV_B
model=cap_cmim
spiceprefix=X
m=25
w=52u
l=52u}
N 500 -80 500 -30 {lab=VD}
C {lab_wire.sym} 500 -60 0 0 {name=l1 sig_type=std_logic lab=VD}
N 500 30 500 160 {lab=VSS}
T {101.6 pF through RV: bond-wire
resonance at ~400 MHz} 520 50 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 500 -110 0 0 {name=RV
model=rppd
body=VSS
spiceprefix=X
b=0
m=2
w=30u
l=0.5u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 500 -200 500 -140 {lab=VCC}
T {3.33 ohm (2 x 6.67) ~ Z0 of 1.6 nH
with 120 pF: Q ~1.2 at 400 MHz} 720 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CD_A
model=cap_cmim
spiceprefix=X
m=1
w=52u
l=52u}
N 1200 -260 1200 -30 {lab=DVDD}
N 1200 30 1200 160 {lab=VSS}
T {4.1 pF undamped next
to the logic for its edges} 1220 50 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CD_B
model=cap_cmim
spiceprefix=X
m=6
w=52u
l=52u}
N 1560 -80 1560 -30 {lab=DD}
C {lab_wire.sym} 1560 -60 0 0 {name=l2 sig_type=std_logic lab=DD}
N 1560 30 1560 160 {lab=VSS}
T {24.4 pF through RD: DVDD
bond-wire resonance ~800 MHz} 1580 50 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1560 -110 0 0 {name=RD
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=30u
l=0.5u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 1560 -260 1560 -140 {lab=DVDD}
T {6.67 ohm ~ Z0 of 1.6 nH
with 28 pF: Q ~1.5} 1780 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} -120 0 0 0 {name=CW_VCC
model=cparasitic
spiceprefix=X
C=20f}
N -120 -200 -120 -30 {lab=VCC}
N -120 30 -120 160 {lab=VSS}
T {VCC ring to the
array, ~150 um} -100 50 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW_DVDD
model=cparasitic
spiceprefix=X
C=10f}
N 1000 -260 1000 -30 {lab=DVDD}
N 1000 30 1000 160 {lab=VSS}
T {DVDD strap
to the array} 1020 50 0 0 0.2 0.2 {}
