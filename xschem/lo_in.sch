v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_in: LO termination, coupling capacitors and quad base feed} -640 -460 0 0 0.4 0.4 {}
T {The LO pads sit at 0 V DC on a centre-tapped 100 ohm termination, each 50 ohm half two 25 ohm rppd in series.
C_c couples the tap between them (LTP, LTN) to the quad bases, which RBP and RBN hold at VBQ (VCC - K + Vbe, from bias).
The tap halves the LO at the bases (0.21 to 0.105 V pk a side), which lowers 2xLO and 4xLO at RFOUT (design notes).
Its 12.5 ohm source keeps the base drive independent of the quad's input capacitance at every corner.} -640 -410 0 0 0.2 0.2 {}
C {ipin.sym} -640 -250 0 0 {name=p0 lab=LOP}
C {ipin.sym} -640 250 0 0 {name=p1 lab=LON}
C {opin.sym} 640 -160 0 0 {name=p2 lab=BP}
C {opin.sym} 640 160 0 0 {name=p3 lab=BN}
C {ipin.sym} 100 0 0 0 {name=p4 lab=VBQ}
C {iopin.sym} -400 0 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} -300 -220 0 0 {name=RTP1
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=10u
l=0.69u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=RTP2
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=10u
l=0.69u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} -300 220 2 1 {name=RTN1
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=10u
l=0.69u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} -300 100 2 1 {name=RTN2
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=10u
l=0.69u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cmim.sym} 30 -160 3 0 {name=CCP
model=cap_cmim
spiceprefix=X
w=25.8u
l=25.8u
m=1}
C {sg13g2_pr/cap_cmim.sym} 30 160 3 0 {name=CCN
model=cap_cmim
spiceprefix=X
w=25.8u
l=25.8u
m=1}
C {sg13g2_pr/rppd.sym} 200 -100 2 1 {name=RBP
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=1u
l=3.6u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RBN
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=1u
l=3.6u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cpara.sym} 460 -130 0 0 {name=CW_BP
model=cparasitic
spiceprefix=X
C=5f}
C {sg13g2_pr/cap_cpara.sym} 460 130 2 1 {name=CW_BN
model=cparasitic
spiceprefix=X
C=5f}
T {25 ohm (7 + 260 x 0.69/10) each:
with RTP2 the pad sees 50 ohm and
the tap LTP half its swing; w 10 um
carries 9 mA pk of 0 dBm with margin} -640 -230 0 0 0.2 0.2 {}
T {lower half: the centre tap
on VSS holds the pads at 0 V} -640 -120 0 0 0.2 0.2 {}
T {RTN1, RTN2: 25 ohm each,
the LON side as RTP1, RTP2} -640 160 0 0 0.2 0.2 {}
T {C_c 1.0 pF (1.5 fF/um2): 32 ohm
at 4.9 GHz, small against the quad
base impedance; bottom plate c1 on
the base side, the smaller parasitic} -140 -140 0 0 0.2 0.2 {}
T {C_c 1.0 pF, the LON side} -60 180 0 0 0.2 0.2 {}
T {1 kohm base feeds (70 + 260 x 3.6/1.006):
20x the 50 ohm half, so they load the LO little;
2 uA base current drops 2 mV; with C_c
the base DC settles in ~1 ns} 240 -50 0 0 0.2 0.2 {}
T {CW_BP, CW_BN: estimated wire load
from C_c to the quad, until the
block is drawn} 480 -270 0 0 0.2 0.2 {}
N -640 -250 -300 -250 {lab=LOP}
N -300 -190 -300 -160 {lab=LTP}
N -300 -160 -300 -130 {lab=LTP}
N -300 -160 -200 -160 {lab=LTP}
N -200 -160 0 -160 {lab=LTP}
C {lab_wire.sym} -200 -160 0 0 {name=l1 sig_type=std_logic lab=LTP}
N 60 -160 200 -160 {lab=BP}
N 200 -160 460 -160 {lab=BP}
N 460 -160 640 -160 {lab=BP}
N 200 -130 200 -160 {lab=BP}
N 460 -100 460 -80 {lab=VSS}
C {lab_pin.sym} 460 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -300 -70 -300 0 {lab=VSS}
N -300 0 -300 70 {lab=VSS}
N -400 0 -300 0 {lab=VSS}
N 100 0 200 0 {lab=VBQ}
N 200 -70 200 0 {lab=VBQ}
N 200 0 200 70 {lab=VBQ}
N -640 250 -300 250 {lab=LON}
N -300 190 -300 160 {lab=LTN}
N -300 160 -300 130 {lab=LTN}
N -300 160 -200 160 {lab=LTN}
N -200 160 0 160 {lab=LTN}
C {lab_wire.sym} -200 160 0 0 {name=l3 sig_type=std_logic lab=LTN}
N 60 160 200 160 {lab=BN}
N 200 160 460 160 {lab=BN}
N 460 160 640 160 {lab=BN}
N 200 130 200 160 {lab=BN}
N 460 100 460 80 {lab=VSS}
C {lab_pin.sym} 460 80 0 0 {name=l4 sig_type=std_logic lab=VSS}
