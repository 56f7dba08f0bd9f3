v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c1: the LC combiner's capacitors} -200 -320 0 0 0.4 0.4 {}
T {C_1 joins the combiner nodes A (CP) and B (CN). For the differential mode M is a virtual ground,
so CA and CB in series add to C_1: the tank tunes at w_R^2 L_S (2 C_1 + C_A + C_node) = 1.
For the common mode CA and CB are in parallel, and M leaves the core for a 0.55 nH ind_q10 to VSS:
a series trap at 2xLO (9.8 GHz) on CP and CN.} -200 -280 0 0 0.2 0.2 {}
C {iopin.sym} -120 -60 0 1 {name=p1 lab=A}
C {iopin.sym} 420 -60 0 0 {name=p2 lab=B}
C {opin.sym} 150 320 1 0 {name=p3 lab=M}
C {sg13g2_pr/cap_cmim.sym} 150 -60 3 0 {name=C1A
model=cap_cmim
spiceprefix=X
m=1
w=4.57u
l=4.57u}
C {sg13g2_pr/cap_cmim.sym} 150 40 1 0 {name=C1B
model=cap_cmim
spiceprefix=X
m=1
w=4.57u
l=4.57u}
C {sg13g2_pr/cap_cmim.sym} 40 180 0 0 {name=CA
model=cap_cmim
spiceprefix=X
m=1
w=11.49u
l=11.49u}
C {sg13g2_pr/cap_cmim.sym} 260 180 0 0 {name=CB
model=cap_cmim
spiceprefix=X
m=1
w=11.49u
l=11.49u}
N -120 -60 120 -60 {lab=A}
N 40 -60 40 150 {lab=A}
N 40 40 120 40 {lab=A}
N 180 -60 420 -60 {lab=B}
N 260 -60 260 150 {lab=B}
N 180 40 260 40 {lab=B}
N 40 210 40 260 {lab=M}
N 260 210 260 260 {lab=M}
N 40 260 260 260 {lab=M}
N 150 260 150 320 {lab=M}
T {C1A: 32.1 fF (4.57 um square), half of
C_1 = 64.2 fF, retuned on the extracted
typical for 5.2 GHz with L_S 2.3 nH} 200 -180 0 0 0.2 0.2 {}
T {C1B: the other half, turned over, so
A and B see the same bottom-plate
coupling to M} 290 60 0 0 0.2 0.2 {}
T {CA: 200 fF (11.49 um square)} -240 160 0 0 0.2 0.2 {}
T {CB: 200 fF, as CA; with CA 400 fF
of common mode for the 2xLO trap} 400 160 0 0 0.2 0.2 {}
