v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {if_gm: the IF transconductor, an emitter-degenerated npn13G2 pair} -440 -400 0 0 0.4 0.4 {}
T {Each side is 24 separate npn13G2 of Nx 1, each with its own rsil. The kit draws HBT area mismatch per
instance (10 % at any Nx), so the input offset is 0.1 Vt sqrt(2/24) whatever the degeneration, and the quad
switches the offset current straight to 4.9 GHz at RFOUT: it sets the LO-RF isolation. Odd instances sit on
IFP, even ones on IFN; the layout interleaves them in common centroid.} -440 -350 0 0 0.2 0.2 {}
C {ipin.sym} -440 0 0 0 {name=p1 lab=IFP}
C {ipin.sym} -440 240 0 0 {name=p2 lab=IFN}
C {opin.sym} 1000 -140 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1000 -100 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -440 120 0 0 {name=p5 lab=VBIF}
C {ipin.sym} -440 340 0 0 {name=p6 lab=VTAIL}
C {iopin.sym} -440 440 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q[1..47..2]
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 0 0 1 {name=Q[2..48..2]
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/rsil.sym} 220 140 0 0 {name=RE[1..47..2]
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
w=0.5u
l=104u
value="expr_eng(  ( 9.0e-6 / @w + 7.0 * ( (@b + 1)* @l + ( 1.081*( @w + 1.0e-8 ) + 0.18e-6 )*@b ) / ( @w + 1.0e-8 ) ) / @m  )"}
C {sg13g2_pr/rsil.sym} 580 140 0 0 {name=RE[2..48..2]
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
w=0.5u
l=104u
value="expr_eng(  ( 9.0e-6 / @w + 7.0 * ( (@b + 1)* @l + ( 1.081*( @w + 1.0e-8 ) + 0.18e-6 )*@b ) / ( @w + 1.0e-8 ) ) / @m  )"}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 340 0 0 {name=MTAIL
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=30
w=10u
l=0.5u}
C {sg13g2_pr/rppd.sym} -200 60 0 0 {name=RTP
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=10u
l=1.66u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} -200 180 2 0 {name=RTN
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=10u
l=1.66u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N -440 0 180 0 {lab=IFP}
N -200 0 -200 30 {lab=IFP}
N -200 90 -200 150 {lab=VBIF}
N -440 120 -200 120 {lab=VBIF}
N -200 210 -200 240 {lab=IFN}
N -440 240 -200 240 {lab=IFN}
C {lab_pin.sym} 620 0 0 1 {name=l1 lab=IFN}
N 220 -30 220 -140 {lab=OUTP}
N 220 -140 1000 -140 {lab=OUTP}
N 580 -30 580 -100 {lab=OUTN}
N 580 -100 1000 -100 {lab=OUTN}
N 220 30 220 110 {lab=E[1..47..2]}
C {lab_wire.sym} 220 70 0 1 {name=l2 lab=E[1..47..2]}
N 580 30 580 110 {lab=E[2..48..2]}
C {lab_wire.sym} 580 70 0 0 {name=l3 lab=E[2..48..2]}
N 220 170 220 220 {lab=TAIL}
N 580 170 580 220 {lab=TAIL}
N 220 220 580 220 {lab=TAIL}
C {lab_wire.sym} 300 220 0 0 {name=l6 lab=TAIL}
N 400 220 400 310 {lab=TAIL}
N -440 340 360 340 {lab=VTAIL}
N 400 370 400 440 {lab=VSS}
N 400 340 440 340 {lab=VSS}
N 440 340 440 400 {lab=VSS}
N 440 400 400 400 {lab=VSS}
N -440 440 400 440 {lab=VSS}
N 220 0 280 0 {lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l4 lab=VSS}
N 580 0 520 0 {lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l5 lab=VSS}
T {Q1 ... Q48: Nx 1 at 62.5 uA each,
small Cbc and Ccs on OUTP and OUTN} 250 -95 0 0 0.2 0.2 {}
T {RE1 ... RE48: 1445 ohm rsil each
(18 + 7 x 104/0.51); 24 in parallel
make Re = 60 ohm a side, and
gm ~ 1/(re + Re) sets the gain and IIP3} 20 240 0 0 0.2 0.2 {}
T {MTAIL: 30 units of the bias block's VTAIL unit
(10u / 0.5u, ng 2, at 100 uA), so 3 mA; Vds >= 0.3 V
from VBIF. Its mismatch is common mode.} 500 300 0 0 0.2 0.2 {}
T {RTP, RTN: 50 ohm each (7 + 260 x 1.66/10),
the 100 ohm termination; the centre tap
VBIF sets the bases' DC} -430 255 0 0 0.2 0.2 {}
