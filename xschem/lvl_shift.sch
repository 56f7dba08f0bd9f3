v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_shift: 1.2 V to VCC level shifter, stateless, Y low when DVDD is absent} -320 -480 0 0 0.4 0.4 {}
T {A current mirror, not a latch, so it holds no state. A high turns on MN1, and MP2 mirrors its current into Z.
A low with DVDD present pulls Z down hard through MN2, driven by the complement AB. Without DVDD, A and AB
both sit at 0 V, nothing pulls Z up, and the weak MN3 holds Z and Y low. Current flows only while A is high (test mode).
Sized at the weakest crossing: ss, -40 C, DVDD 1.08 V, VCC 2.65 V. CP_X, CP_Z and CP_Y are estimated wire loads.} -320 -420 0 0 0.2 0.2 {}
T {input inverter
on DVDD, AB
drives MN2} -280 40 0 0 0.2 0.2 {}
T {input inverter,
nmos half} -280 190 0 0 0.2 0.2 {}
T {~15 uA at ss, -40 C, 1.08 V,
small so it stays < 60 uA
at ff, hot, 1.32 V} 300 250 0 0 0.2 0.2 {}
T {mirror diode: no current,
no pull-up while A is low} 330 -220 0 0 0.2 0.2 {}
T {2 x MP1: pulls Z up against MN3
with margin at the weakest crossing} 760 -190 0 0 0.2 0.2 {}
T {fast pull-down of Z
while A is low and
DVDD is present} 680 250 0 0 0.2 0.2 {}
T {always-on weak pull-down,
a few uA: Y low within
~10 ns without DVDD} 1040 250 0 0 0.2 0.2 {}
T {buffer inverter: squares
the slow edges of Z} 1340 -200 0 0 0.2 0.2 {}
T {output inverter: drives
a few hv gates and wire
at VCC} 1640 -200 0 0 0.2 0.2 {}
C {ipin.sym} -320 -20 0 0 {name=p1 lab=A}
C {opin.sym} 1860 80 0 0 {name=p2 lab=Y}
C {iopin.sym} 80 20 0 0 {name=p3 lab=DVDD}
C {iopin.sym} 160 -240 0 1 {name=p4 lab=VCC}
C {iopin.sym} -200 400 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MIP model=sg13_lv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.13u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN model=sg13_lv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.13u}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.7u}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -140 0 1 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -140 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 20 0 0 {name=MB1P model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=MB1N model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 20 0 0 {name=MB2P model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 140 0 0 {name=MB2N model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {sg13g2_pr/cap_cpara.sym} 380 40 0 0 {name=CP_X model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 560 40 0 0 {name=CP_Z model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 1780 150 0 0 {name=CP_Y model=cparasitic spiceprefix=X C=10f}
N -320 -20 -40 -20 {lab=A}
N -40 -20 200 -20 {lab=A}
N -40 -20 -40 80 {lab=A}
N -40 80 -40 200 {lab=A}
N -40 80 -20 80 {lab=A}
N -40 200 -20 200 {lab=A}
N 200 -20 200 200 {lab=A}
N 200 200 240 200 {lab=A}
N 20 50 20 20 {lab=DVDD}
N 20 20 30 20 {lab=DVDD}
N 30 20 80 20 {lab=DVDD}
N 20 80 30 80 {lab=DVDD}
N 30 80 30 20 {lab=DVDD}
N 20 110 20 140 {lab=AB}
N 20 140 20 170 {lab=AB}
N 20 140 140 140 {lab=AB}
N 140 140 140 340 {lab=AB}
N 140 340 600 340 {lab=AB}
N 600 340 600 200 {lab=AB}
N 600 200 620 200 {lab=AB}
C {lab_wire.sym} 100 140 0 0 {name=l5 lab=AB}
N 20 200 30 200 {lab=VSS}
N 30 200 30 230 {lab=VSS}
N 30 230 20 230 {lab=VSS}
N 20 230 20 400 {lab=VSS}
N 280 170 280 10 {lab=X}
N 280 10 280 -60 {lab=X}
N 280 -60 280 -110 {lab=X}
N 280 -60 360 -60 {lab=X}
N 360 -60 360 -140 {lab=X}
N 320 -140 360 -140 {lab=X}
N 360 -140 620 -140 {lab=X}
C {lab_wire.sym} 340 -60 0 0 {name=l6 lab=X}
N 280 10 380 10 {lab=X}
N 380 70 380 90 {lab=VSS}
C {lab_pin.sym} 380 90 0 1 {name=l1 lab=VSS}
N 280 200 290 200 {lab=VSS}
N 290 200 290 230 {lab=VSS}
N 290 230 280 230 {lab=VSS}
N 280 230 280 400 {lab=VSS}
N 280 -140 270 -140 {lab=VCC}
N 270 -140 270 -170 {lab=VCC}
N 270 -170 280 -170 {lab=VCC}
N 280 -170 280 -240 {lab=VCC}
N 660 -140 670 -140 {lab=VCC}
N 670 -140 670 -170 {lab=VCC}
N 670 -170 660 -170 {lab=VCC}
N 660 -170 660 -240 {lab=VCC}
N 660 -110 660 10 {lab=Z}
N 660 10 660 80 {lab=Z}
N 660 80 660 170 {lab=Z}
N 660 80 1020 80 {lab=Z}
N 1020 80 1020 170 {lab=Z}
N 1020 80 1260 80 {lab=Z}
C {lab_wire.sym} 840 80 0 0 {name=l7 lab=Z}
N 660 10 560 10 {lab=Z}
N 560 70 560 90 {lab=VSS}
C {lab_pin.sym} 560 90 0 1 {name=l2 lab=VSS}
N 660 200 670 200 {lab=VSS}
N 670 200 670 230 {lab=VSS}
N 670 230 660 230 {lab=VSS}
N 660 230 660 400 {lab=VSS}
N 980 200 960 200 {lab=VCC}
C {lab_pin.sym} 960 200 0 0 {name=l3 lab=VCC}
N 1020 200 1030 200 {lab=VSS}
N 1030 200 1030 230 {lab=VSS}
N 1030 230 1020 230 {lab=VSS}
N 1020 230 1020 400 {lab=VSS}
N 1260 20 1260 80 {lab=Z}
N 1260 80 1260 140 {lab=Z}
N 1260 20 1280 20 {lab=Z}
N 1260 140 1280 140 {lab=Z}
N 1320 20 1330 20 {lab=VCC}
N 1330 20 1330 -10 {lab=VCC}
N 1330 -10 1320 -10 {lab=VCC}
N 1320 -10 1320 -240 {lab=VCC}
N 1320 140 1330 140 {lab=VSS}
N 1330 140 1330 170 {lab=VSS}
N 1330 170 1320 170 {lab=VSS}
N 1320 170 1320 400 {lab=VSS}
N 1320 50 1320 80 {lab=ZB}
N 1320 80 1320 110 {lab=ZB}
N 1320 80 1560 80 {lab=ZB}
C {lab_wire.sym} 1460 80 0 0 {name=l8 lab=ZB}
N 1560 20 1560 80 {lab=ZB}
N 1560 80 1560 140 {lab=ZB}
N 1560 20 1580 20 {lab=ZB}
N 1560 140 1580 140 {lab=ZB}
N 1620 20 1630 20 {lab=VCC}
N 1630 20 1630 -10 {lab=VCC}
N 1630 -10 1620 -10 {lab=VCC}
N 1620 -10 1620 -240 {lab=VCC}
N 1620 140 1630 140 {lab=VSS}
N 1630 140 1630 170 {lab=VSS}
N 1630 170 1620 170 {lab=VSS}
N 1620 170 1620 400 {lab=VSS}
N 1620 50 1620 80 {lab=Y}
N 1620 80 1620 110 {lab=Y}
N 1620 80 1780 80 {lab=Y}
N 1780 80 1860 80 {lab=Y}
N 1780 80 1780 120 {lab=Y}
N 1780 180 1780 200 {lab=VSS}
C {lab_pin.sym} 1780 200 0 1 {name=l4 lab=VSS}
N 160 -240 280 -240 {lab=VCC}
N 280 -240 660 -240 {lab=VCC}
N 660 -240 1320 -240 {lab=VCC}
N 1320 -240 1620 -240 {lab=VCC}
N -200 400 20 400 {lab=VSS}
N 20 400 280 400 {lab=VSS}
N 280 400 660 400 {lab=VSS}
N 660 400 1020 400 {lab=VSS}
N 1020 400 1320 400 {lab=VSS}
N 1320 400 1620 400 {lab=VSS}
