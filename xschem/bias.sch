v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirror tree from IREF, with VTAIL, VBIF, VBQ, VSINK, IREP and the always-on VCAS and VDB} -400 -1800 0 0 0.4 0.4 {}
T {IREF (100 uA from the bench) sets the VTAIL unit MT0. One VTAIL unit, MT1, pulls the cascoded sg13_hv PMOS mirror, which sources the VSINK unit,
the VBIF stack, IDET and the pull-up of EN. VBIF is a replica of one if_gm device over two tail units, so VBIF = Vbe + Re drop + VTAIL - 30 mV.
VBQ = 0.5 VCC + 0.14 V + Vbe(quad) is set by resistor ratios. VCAS and VDB come from an always-on branch on VCC and need no IREF.
IREP is a 1:10 replica of the if_gm tail, an open drain for test_sw.
Without IREF the keep-alive feeds ~10 uA into VTAIL, so every core HBT conducts. EN stays high until the VBIF stack carries about half its current,
and while it is high MSE charges VBIF and MNH holds VBQ ~0.15 V low. A fast VCC step lifts KICK through CEK, and MSU then charges VBIF as fast as
CQ1 carries VBQ up. DKC stops KICK near -0.4 V when VCC falls and RK returns it to VSS, so a power-up after a dropout gets nearly the same kick.} -400 -1720 0 0 0.2 0.2 {}

T {IREF and the VTAIL unit} -380 -480 0 0 0.3 0.3 {}
T {IREP replica} 520 -480 0 0 0.3 0.3 {}
T {mirror reference} 1060 -1380 0 0 0.3 0.3 {}
T {start-up keep-alive} 1600 -1380 0 0 0.3 0.3 {}
T {VSINK} 2580 -1380 0 0 0.3 0.3 {}
T {VBIF replica stack} 3140 -1380 0 0 0.3 0.3 {}
T {EN and KICK, VBIF chargers} 3640 -1380 0 0 0.3 0.3 {}
T {VDB and VCAS, always on} 4760 -1380 0 0 0.3 0.3 {}
T {VBQ chain and hold} 5760 -1380 0 0 0.3 0.3 {}

C {ipin.sym} -400 -300 0 0 {name=p0 lab=IREF}
C {iopin.sym} -400 -1300 0 1 {name=p1 lab=VCC}
C {iopin.sym} -400 140 0 1 {name=p2 lab=VSS}
C {opin.sym} 440 -360 0 0 {name=p3 lab=VTAIL}
C {opin.sym} 3400 -380 0 0 {name=p4 lab=VBIF}
C {opin.sym} 6760 -1000 0 0 {name=p5 lab=VBQ}
C {opin.sym} 2920 -360 0 0 {name=p6 lab=VSINK}
C {opin.sym} 5560 -1060 0 0 {name=p7 lab=VCAS}
C {opin.sym} 5560 -760 0 0 {name=p8 lab=VDB}
C {opin.sym} 860 -310 0 0 {name=p9 lab=IREP}

N -400 -1300 6480 -1300 {lab=VCC}
N -400 140 6260 140 {lab=VSS}
N 1020 -1140 4780 -1140 {lab=PA}
N 1060 -1100 4760 -1100 {lab=PB}
N -60 80 1140 80 {lab=VTAIL}

C {sg13g2_pr/rppd.sym} -200 -230 0 0 {name=RIN
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=1u
l=3.598u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N -400 -300 -200 -300 {lab=IREF}
N -200 -300 -200 -260 {lab=IREF}
N -200 -200 -200 -160 {lab=VTAIL}
N -200 -160 20 -160 {lab=VTAIL}
T {1 kohm: IREF a pin apart from VTAIL,
with CVT a 2 ns filter of the pad} -380 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT0
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=1
w=10u
l=0.5u}
N 20 -360 20 -30 {lab=VTAIL}
N -20 0 -60 0 {lab=VTAIL}
N -60 0 -60 -80 {lab=VTAIL}
N -60 -80 20 -80 {lab=VTAIL}
N -60 0 -60 80 {lab=VTAIL}
N 20 0 20 30 {lab=VSS}
N 20 30 20 140 {lab=VSS}
T {the VTAIL unit, diode at 100 uA;
if_gm's tail is 30 of these} 130 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -1200 0 0 {name=MSW
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.45u}
N 2140 -1300 2140 -1230 {lab=VCC}
N 2140 -1200 2140 -1230 {lab=VCC}
N 2060 -1200 2100 -1200 {lab=IOK}
N 2140 -1170 2140 -930 {lab=NKA}
C {lab_wire.sym} 2140 -960 0 0 {name=l1 sig_type=std_logic lab=NKA}
T {keep-alive switch, on (IOK low)
only while IREF is absent} 2260 -1230 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2140 -900 0 0 {name=RKA
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=0.5u
l=427.881u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 2140 -870 2140 -840 {lab=VTAIL}
C {lab_pin.sym} 2140 -840 0 0 {name=l2 sig_type=std_logic lab=VTAIL}
T {220 k: ~10 uA into VTAIL without IREF,
the tail at ~0.3 mA, every HBT on} 2290 -920 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -1200 0 0 {name=MPK
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
N 1660 -1300 1660 -1230 {lab=VCC}
N 1660 -1200 1660 -1230 {lab=VCC}
N 1620 -1200 1620 -1140 {lab=PA}
N 1660 -1170 1660 -1070 {lab=PS5}
C {lab_wire.sym} 1660 -1160 0 0 {name=l3 sig_type=std_logic lab=PS5}
T {IREF detector pull-up: 10 uA into IOK
with IREF, 1 uA on the keep-alive alone} 1780 -1230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -1040 0 0 {name=MPKC
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
N 1620 -1040 1600 -1040 {lab=PB}
N 1600 -1040 1600 -1100 {lab=PB}
N 1660 -1040 1720 -1040 {lab=VCC}
C {lab_pin.sym} 1720 -1040 0 1 {name=l4 sig_type=std_logic lab=VCC}
N 1660 -1010 1660 -630 {lab=IOK}
N 1660 -800 2060 -800 {lab=IOK}
N 2060 -800 2060 -1200 {lab=IOK}
C {lab_wire.sym} 1740 -800 0 0 {name=l5 sig_type=std_logic lab=IOK}
T {cascode of MPK} 1780 -1070 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -600 0 0 {name=MNK
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=10u}
C {lab_pin.sym} 1620 -600 0 0 {name=l6 sig_type=std_logic lab=VCAS}
N 1660 -600 1660 -570 {lab=VSS}
N 1660 -570 1660 140 {lab=VSS}
T {IREF detector pull-down from VCAS,
3-4.7 uA: IOK high only with IREF} 1780 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1980 -740 0 0 {name=CPIOK
model=cparasitic
spiceprefix=X
C=5f}
N 1980 -800 1980 -770 {lab=IOK}
N 1980 -710 1980 -680 {lab=VSS}
C {lab_pin.sym} 1980 -680 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {wire load of IOK} 2000 -660 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 140 -300 0 0 {name=CVT
model=cap_cmim
spiceprefix=X
m=1
w=36u
l=36u}
N 20 -360 440 -360 {lab=VTAIL}
N 140 -360 140 -330 {lab=VTAIL}
N 140 -270 140 -240 {lab=VSS}
C {lab_pin.sym} 140 -240 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {2 pF: holds VTAIL against
the tail's gate kick} 60 -215 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MR[1..3]
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=1
w=10u
l=0.5u}
N 540 0 540 80 {lab=VTAIL}
N 580 0 580 30 {lab=VSS}
N 580 30 580 140 {lab=VSS}
N 580 -110 580 -30 {lab=NRP}
C {lab_wire.sym} 580 -70 0 0 {name=l9 sig_type=std_logic lab=NRP}
T {3 VTAIL units, 1:10 replica of
the 30-unit tail, one device each} 690 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 560 -140 0 0 {name=MRC
model=sg13_hv_nmos
spiceprefix=X
ng=3
m=1
w=12u
l=1u}
C {lab_pin.sym} 540 -140 0 0 {name=l10 sig_type=std_logic lab=VCAS}
N 580 -140 640 -140 {lab=VSS}
C {lab_pin.sym} 640 -140 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 580 -170 580 -310 {lab=IREP}
N 580 -310 860 -310 {lab=IREP}
T {cascode (3 x MT1C): replica Vds as
the tail's, lv devices off the TEST pin} 690 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MT1
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=1
w=10u
l=0.5u}
N 1140 0 1140 80 {lab=VTAIL}
N 1180 0 1180 30 {lab=VSS}
N 1180 30 1180 140 {lab=VSS}
N 1180 -110 1180 -30 {lab=NR1}
C {lab_wire.sym} 1180 -70 0 0 {name=l12 sig_type=std_logic lab=NR1}
T {one VTAIL unit pulls the
PMOS reference, 100 uA} 1300 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -140 0 0 {name=MT1C
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
C {lab_pin.sym} 1140 -140 0 0 {name=l13 sig_type=std_logic lab=VCAS}
N 1180 -140 1240 -140 {lab=VSS}
C {lab_pin.sym} 1240 -140 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 1180 -890 1180 -170 {lab=PB}
T {narrow cascode, Vgs ~1.4 V: MT1 at
Vds ~ VTAIL, lv device safe at any VCC} 1300 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -1200 0 0 {name=MP0
model=sg13_hv_pmos
spiceprefix=X
ng=8
m=1
w=40u
l=1u}
N 1180 -1300 1180 -1230 {lab=VCC}
N 1180 -1200 1180 -1230 {lab=VCC}
N 1140 -1200 1140 -1140 {lab=PA}
N 1180 -1170 1180 -1070 {lab=PS0}
C {lab_wire.sym} 1180 -1160 0 0 {name=l15 sig_type=std_logic lab=PS0}
T {mirror reference, 100 uA; wide, so
Vsg - |Vt| is small and VBIF keeps
headroom at 2.35 V} 1300 -1240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -1040 0 0 {name=MP0C
model=sg13_hv_pmos
spiceprefix=X
ng=8
m=1
w=40u
l=1u}
N 1140 -1040 1120 -1040 {lab=PB}
N 1120 -1040 1120 -1100 {lab=PB}
N 1180 -1040 1240 -1040 {lab=VCC}
C {lab_pin.sym} 1240 -1040 0 1 {name=l16 sig_type=std_logic lab=VCC}
N 1180 -1010 1180 -950 {lab=PA}
N 1020 -1140 1020 -980 {lab=PA}
N 1020 -980 1180 -980 {lab=PA}
C {lab_wire.sym} 1140 -980 0 0 {name=l17 sig_type=std_logic lab=PA}
T {reference cascode, as MP0} 1300 -1070 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1180 -920 0 0 {name=RC
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=1u
l=11.337u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 1060 -1100 1060 -870 {lab=PB}
N 1060 -870 1180 -870 {lab=PB}
C {lab_wire.sym} 1140 -870 0 0 {name=l18 sig_type=std_logic lab=PB}
T {3 kohm x 100 uA = 0.3 V: cascode gates
below the mirror gates, Vsd ~0.3 V} 1320 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -1200 0 0 {name=MPS
model=sg13_hv_pmos
spiceprefix=X
ng=8
m=1
w=40u
l=1u}
N 2640 -1300 2640 -1230 {lab=VCC}
N 2640 -1200 2640 -1230 {lab=VCC}
N 2600 -1200 2600 -1140 {lab=PA}
N 2640 -1170 2640 -1070 {lab=PS1}
C {lab_wire.sym} 2640 -1160 0 0 {name=l19 sig_type=std_logic lab=PS1}
T {VSINK unit current, 100 uA} 2760 -1230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -1040 0 0 {name=MPSC
model=sg13_hv_pmos
spiceprefix=X
ng=8
m=1
w=40u
l=1u}
N 2600 -1040 2580 -1040 {lab=PB}
N 2580 -1040 2580 -1100 {lab=PB}
N 2640 -1040 2700 -1040 {lab=VCC}
C {lab_pin.sym} 2700 -1040 0 1 {name=l20 sig_type=std_logic lab=VCC}
N 2640 -1010 2640 -30 {lab=VSINK}
T {cascode of MPS} 2760 -1070 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2620 0 0 0 {name=MNS
model=sg13_hv_nmos
spiceprefix=X
ng=2
m=1
w=10u
l=1u}
N 2600 0 2560 0 {lab=VSINK}
N 2560 0 2560 -80 {lab=VSINK}
N 2560 -80 2640 -80 {lab=VSINK}
N 2640 0 2640 30 {lab=VSS}
N 2640 30 2640 140 {lab=VSS}
T {the VSINK unit, diode at 100 uA;
ef_buf's sink is 80 of these} 2760 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 2780 -300 0 0 {name=CVS
model=cap_cmim
spiceprefix=X
m=1
w=26u
l=26u}
N 2640 -360 2920 -360 {lab=VSINK}
N 2780 -360 2780 -330 {lab=VSINK}
N 2780 -270 2780 -240 {lab=VSS}
C {lab_pin.sym} 2780 -240 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {1 pF against the
sink's gate kick} 2870 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -1200 0 0 {name=MPB
model=sg13_hv_pmos
spiceprefix=X
ng=16
m=1
w=80u
l=1u}
N 3200 -1300 3200 -1230 {lab=VCC}
N 3200 -1200 3200 -1230 {lab=VCC}
N 3160 -1200 3160 -1140 {lab=PA}
N 3200 -1170 3200 -1070 {lab=PS2}
C {lab_wire.sym} 3200 -1160 0 0 {name=l22 sig_type=std_logic lab=PS2}
T {VBIF stack, 200 uA (2 units),
~ one if_gm device's 187.5 uA} 3320 -1230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -1040 0 0 {name=MPBC
model=sg13_hv_pmos
spiceprefix=X
ng=16
m=1
w=80u
l=1u}
N 3160 -1040 3140 -1040 {lab=PB}
N 3140 -1040 3140 -1100 {lab=PB}
N 3200 -1040 3260 -1040 {lab=VCC}
C {lab_pin.sym} 3260 -1040 0 1 {name=l23 sig_type=std_logic lab=VCC}
N 3200 -1010 3200 -280 {lab=VBIF}
N 3200 -380 3400 -380 {lab=VBIF}
T {cascode of MPB} 3320 -1070 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -1200 0 0 {name=MPD
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
N 4820 -1300 4820 -1230 {lab=VCC}
N 4820 -1200 4820 -1230 {lab=VCC}
N 4780 -1200 4780 -1140 {lab=PA}
N 4820 -1170 4820 -1070 {lab=PS3}
C {lab_wire.sym} 4820 -1160 0 0 {name=l24 sig_type=std_logic lab=PS3}
T {IDET, 10 uA (1/10 unit) into VDB:
the IREF-set part of the detector current} 4940 -1230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -1040 0 0 {name=MPDC
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
N 4780 -1040 4760 -1040 {lab=PB}
N 4760 -1040 4760 -1100 {lab=PB}
N 4820 -1040 4880 -1040 {lab=VCC}
C {lab_pin.sym} 4880 -1040 0 1 {name=l25 sig_type=std_logic lab=VCC}
N 4820 -1010 4820 -530 {lab=VDB}
T {cascode of MPD} 4940 -1070 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4080 -1200 0 0 {name=MPU
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
N 4100 -1300 4100 -1230 {lab=VCC}
N 4100 -1200 4100 -1230 {lab=VCC}
N 4060 -1200 4060 -1140 {lab=PA}
N 4100 -1170 4100 -1070 {lab=PS4}
C {lab_wire.sym} 4100 -1160 0 0 {name=l26 sig_type=std_logic lab=PS4}
T {10 uA pull-up of EN, the
threshold of the VBIF check} 4220 -1230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4080 -1040 0 0 {name=MPUC
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
N 4060 -1040 4040 -1040 {lab=PB}
N 4040 -1040 4040 -1100 {lab=PB}
N 4100 -1040 4160 -1040 {lab=VCC}
C {lab_pin.sym} 4160 -1040 0 1 {name=l27 sig_type=std_logic lab=VCC}
N 4100 -1010 4100 -170 {lab=EN}
C {lab_wire.sym} 4100 -940 0 0 {name=l28 sig_type=std_logic lab=EN}
T {cascode of MPU} 4220 -1070 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 3180 -250 0 0 {name=QB
model=npn13G2
spiceprefix=X
Nx=1}
N 3160 -250 3120 -250 {lab=VBIF}
N 3120 -250 3120 -320 {lab=VBIF}
N 3120 -320 3200 -320 {lab=VBIF}
N 3200 -250 3260 -250 {lab=VSS}
C {lab_pin.sym} 3260 -250 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 3200 -220 3200 -180 {lab=QBE}
C {lab_wire.sym} 3200 -190 0 0 {name=l30 sig_type=std_logic lab=QBE}
T {if_gm device replica (Nx 1) at
200 uA, Vbe within 2 mV of if_gm's} 3320 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/rsil.sym} 3200 -150 0 0 {name=RB
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
w=1u
l=41.987u
value="expr_eng(  ( 9.0e-6 / @w + 7.0 * ( (@b + 1)* @l + ( 1.081*( @w + 1.0e-8 ) + 0.18e-6 )*@b ) / ( @w + 1.0e-8 ) ) / @m  )"}
N 3200 -120 3200 -30 {lab=VBT}
T {300 ohm: Re drop 30 mV under if_gm's,
so the tail's Vds is VTAIL - 30 mV (DR9)} 3340 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3180 0 0 0 {name=MNB[1..2]
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=1
w=10u
l=0.5u}
N 3160 0 3120 0 {lab=VBT}
N 3120 0 3120 -80 {lab=VBT}
N 3120 -80 3200 -80 {lab=VBT}
N 3200 0 3200 30 {lab=VSS}
N 3200 30 3200 140 {lab=VSS}
N 3200 -60 3980 -60 {lab=VBT}
N 3980 -60 3980 0 {lab=VBT}
N 3980 0 4060 0 {lab=VBT}
C {lab_wire.sym} 3300 -60 0 0 {name=l31 sig_type=std_logic lab=VBT}
T {tail replica, 2 units at 100 uA:
the if_gm tail's Vds becomes VTAIL} 3320 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3340 -540 0 0 {name=CVB
model=cap_cmim
spiceprefix=X
m=1
w=26u
l=26u}
N 3200 -600 3740 -600 {lab=VBIF}
N 3340 -600 3340 -570 {lab=VBIF}
N 3340 -510 3340 -480 {lab=VSS}
C {lab_pin.sym} 3340 -480 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {1 pF decoupling} 3320 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 4080 0 0 0 {name=MNE
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.5u}
N 4100 0 4100 30 {lab=VSS}
N 4100 30 4100 140 {lab=VSS}
N 4100 -110 4100 -30 {lab=NE1}
C {lab_wire.sym} 4100 -70 0 0 {name=l33 sig_type=std_logic lab=NE1}
T {senses the VBIF stack: 1/5 unit, 20 uA
at full stack against MPU's 10 uA} 4220 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4080 -140 0 0 {name=MNEC
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.45u}
C {lab_pin.sym} 4060 -140 0 0 {name=l34 sig_type=std_logic lab=VCAS}
N 4100 -140 4160 -140 {lab=VSS}
C {lab_pin.sym} 4160 -140 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {cascode: EN swings to VCC,
MNE is an lv device} 4220 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -800 0 0 {name=MPW
model=sg13_hv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=20u}
N 4300 -800 4300 -830 {lab=VCC}
N 4300 -830 4300 -860 {lab=VCC}
C {lab_pin.sym} 4300 -860 0 0 {name=l36 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 4260 -800 0 0 {name=l37 sig_type=std_logic lab=VSS}
N 4100 -700 4300 -700 {lab=EN}
N 4300 -770 4300 -700 {lab=EN}
T {always-on ~1 uA pull-up: EN follows
VCC up, low on the keep-alive alone} 4340 -940 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 6240 -880 0 0 {name=MNH
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.45u}
C {lab_pin.sym} 6220 -880 0 0 {name=l38 sig_type=std_logic lab=EN}
N 6260 -880 6320 -880 {lab=VSS}
C {lab_pin.sym} 6320 -880 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 6260 -1000 6260 -910 {lab=VBQ}
N 6260 -850 6260 -790 {lab=NH}
C {lab_wire.sym} 6260 -810 0 1 {name=l40 sig_type=std_logic lab=NH}
T {hold switch: sinks 60-80 uA
from VBQ while EN is high} 6380 -900 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 6260 -760 0 0 {name=RH
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=0.5u
l=48.381u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 6260 -730 6260 140 {lab=VSS}
T {25 k: VBQ held ~0.15 V low, quad and
if_gm each <= ~1.35 V before VBIF is up} 6400 -780 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3760 -760 0 1 {name=MSU
model=sg13_hv_nmos
spiceprefix=X
ng=50
m=1
w=1000u
l=0.45u}
N 3740 -790 3740 -830 {lab=VCC}
C {lab_pin.sym} 3740 -830 0 0 {name=l41 sig_type=std_logic lab=VCC}
N 3740 -760 3640 -760 {lab=VSS}
C {lab_pin.sym} 3640 -760 0 0 {name=l42 sig_type=std_logic lab=VSS}
N 3780 -760 3840 -760 {lab=KICK}
C {lab_pin.sym} 3840 -760 0 1 {name=l60 sig_type=std_logic lab=KICK}
N 3740 -730 3740 -600 {lab=VBIF}
T {VBIF charger, a follower from KICK:
~20 mA into the IF DC blocks on a
fast VCC step, until VBIF is up} 3560 -930 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 4520 -760 2 0 {name=CEK
model=cap_cmim
spiceprefix=X
m=1
w=100u
l=100u}
N 4520 -790 4520 -820 {lab=VCC}
C {lab_pin.sym} 4520 -820 0 0 {name=l43 sig_type=std_logic lab=VCC}
N 4520 -730 4520 -440 {lab=KICK}
C {lab_wire.sym} 4520 -660 0 0 {name=l61 sig_type=std_logic lab=KICK}
T {15 pF kick: KICK rises by ~0.9
of a fast VCC step against
MSU's ~1.5 pF gate} 4290 -690 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 4220 -400 0 0 {name=CPEN
model=cparasitic
spiceprefix=X
C=5f}
N 4100 -460 4220 -460 {lab=EN}
N 4220 -460 4220 -430 {lab=EN}
N 4220 -370 4220 -340 {lab=VSS}
C {lab_pin.sym} 4220 -340 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {wire load of EN} 4300 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 6000 -1160 0 0 {name=R1
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=1u
l=27.158u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 6000 -1300 6000 -1190 {lab=VCC}
N 6000 -1130 6000 -830 {lab=VBQ}
N 6000 -1000 6760 -1000 {lab=VBQ}
T {7.09 k, top of the chain: 0.788 ratio
sets the Vbe weight (fit at tt)} 6140 -1190 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 5980 -800 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
N 5960 -800 5920 -800 {lab=VBQ}
N 5920 -800 5920 -870 {lab=VBQ}
N 5920 -870 6000 -870 {lab=VBQ}
N 6000 -800 6060 -800 {lab=VSS}
C {lab_pin.sym} 6060 -800 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 6000 -770 6000 -670 {lab=QM}
C {lab_wire.sym} 6000 -740 0 0 {name=l46 sig_type=std_logic lab=QM}
T {chain diode 1 of 2, the Vbe
term of K, tracks the quad} 6120 -830 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 5980 -640 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
N 5960 -640 5920 -640 {lab=QM}
N 5920 -640 5920 -710 {lab=QM}
N 5920 -710 6000 -710 {lab=QM}
N 6000 -640 6060 -640 {lab=VSS}
C {lab_pin.sym} 6060 -640 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 6000 -610 6000 -530 {lab=QK}
T {chain diode 2 of 2} 6120 -670 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 6000 -500 0 0 {name=R2
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=1u
l=9.631u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 6000 -470 6000 140 {lab=VSS}
T {2.56 k: R2/(R2 + R3) = 0.253
sets the 0.5 VCC slope} 6140 -510 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 5800 -1160 0 0 {name=R3
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=1u
l=28.911u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 5800 -1300 5800 -1190 {lab=VCC}
N 5800 -1130 5800 -570 {lab=QK}
N 5800 -570 6000 -570 {lab=QK}
C {lab_wire.sym} 5900 -570 0 0 {name=l48 sig_type=std_logic lab=QK}
T {7.54 k, see R2} 5820 -1090 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 6480 -1100 2 0 {name=CQ1
model=cap_cmim
spiceprefix=X
m=1
w=100u
l=100u}
N 6480 -1300 6480 -1130 {lab=VCC}
N 6480 -1070 6480 -1000 {lab=VBQ}
T {15 pF to VCC only: a fast VCC
step moves VBQ by ~0.88 of it} 6520 -1190 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 5220 -1160 0 0 {name=RCAS
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=0.5u
l=77.574u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 5220 -1300 5220 -1190 {lab=VCC}
N 5220 -1130 5220 -930 {lab=VCAS}
N 5220 -1060 5560 -1060 {lab=VCAS}
T {40 k: ~20 uA always on,
VCAS settles in ~10 ns} 5370 -1190 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 5200 -900 0 0 {name=MNC0
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u}
N 5180 -900 5140 -900 {lab=VCAS}
N 5140 -900 5140 -980 {lab=VCAS}
N 5140 -980 5220 -980 {lab=VCAS}
N 5220 -900 5280 -900 {lab=VSS}
C {lab_pin.sym} 5280 -900 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 5220 -870 5220 -760 {lab=VDB}
T {cascode-gate diode at 20 uA, the
density of the detector cascodes} 5300 -860 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 4800 -500 0 0 {name=QC
model=npn13G2
spiceprefix=X
Nx=1}
N 4780 -500 4740 -500 {lab=VDB}
N 4740 -500 4740 -580 {lab=VDB}
N 4740 -580 4820 -580 {lab=VDB}
N 4820 -500 4820 -470 {lab=VSS}
N 4820 -470 4820 140 {lab=VSS}
T {detector mirror reference, ~20 uA
+ IDET: det collectors at ~Vbe} 4940 -510 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 4980 -700 0 0 {name=CVD
model=cap_cmim
spiceprefix=X
m=1
w=26u
l=26u}
N 4820 -760 5560 -760 {lab=VDB}
N 4980 -760 4980 -730 {lab=VDB}
N 4980 -670 4980 -640 {lab=VSS}
C {lab_pin.sym} 4980 -640 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {1 pF: VDB an RF ground} 4960 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 300 -300 0 0 {name=CP_VTAIL
model=cparasitic
spiceprefix=X
C=20f}
N 300 -360 300 -330 {lab=VTAIL}
N 300 -270 300 -240 {lab=VSS}
C {lab_pin.sym} 300 -240 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {estimated wire load} 280 -215 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 3480 -540 0 0 {name=CP_VBIF
model=cparasitic
spiceprefix=X
C=15f}
N 3480 -600 3480 -570 {lab=VBIF}
N 3480 -510 3480 -480 {lab=VSS}
C {lab_pin.sym} 3480 -480 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {estimated wire load} 3460 -460 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 6620 -940 0 0 {name=CP_VBQ
model=cparasitic
spiceprefix=X
C=15f}
N 6620 -1000 6620 -970 {lab=VBQ}
N 6620 -910 6620 -880 {lab=VSS}
C {lab_pin.sym} 6620 -880 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {estimated wire load} 6600 -860 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 2780 -140 0 0 {name=CP_VSINK
model=cparasitic
spiceprefix=X
C=20f}
N 2640 -200 2780 -200 {lab=VSINK}
N 2780 -200 2780 -170 {lab=VSINK}
N 2780 -110 2780 -80 {lab=VSS}
C {lab_pin.sym} 2780 -80 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {estimated wire load} 2870 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 5440 -1000 0 0 {name=CP_VCAS
model=cparasitic
spiceprefix=X
C=10f}
N 5440 -1060 5440 -1030 {lab=VCAS}
N 5440 -970 5440 -940 {lab=VSS}
C {lab_pin.sym} 5440 -940 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {estimated wire load} 5470 -960 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 5120 -700 0 0 {name=CP_VDB
model=cparasitic
spiceprefix=X
C=10f}
N 5120 -760 5120 -730 {lab=VDB}
N 5120 -670 5120 -640 {lab=VSS}
C {lab_pin.sym} 5120 -640 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {estimated wire load} 5110 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 900 -950 0 1 {name=CP_PA
model=cparasitic
spiceprefix=X
C=10f}
N 900 -980 1020 -980 {lab=PA}
N 900 -920 900 -890 {lab=VSS}
C {lab_pin.sym} 900 -890 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {estimated wire load} 690 -960 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 980 -810 0 1 {name=CP_PB
model=cparasitic
spiceprefix=X
C=10f}
N 980 -870 1060 -870 {lab=PB}
N 980 -870 980 -840 {lab=PB}
N 980 -780 980 -750 {lab=VSS}
C {lab_pin.sym} 980 -750 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {estimated wire load} 780 -820 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 760 -250 0 0 {name=CP_IREP
model=cparasitic
spiceprefix=X
C=10f}
N 760 -310 760 -280 {lab=IREP}
N 760 -220 760 -190 {lab=VSS}
C {lab_pin.sym} 760 -190 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {estimated wire load} 780 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 4040 -330 0 1 {name=MSE
model=sg13_hv_nmos
spiceprefix=X
ng=1
m=1
w=20u
l=0.45u}
N 4020 -360 4020 -390 {lab=VCC}
C {lab_pin.sym} 4020 -390 0 0 {name=l62 sig_type=std_logic lab=VCC}
N 4020 -330 3900 -330 {lab=VSS}
C {lab_pin.sym} 3900 -330 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 4020 -300 4020 -270 {lab=VBIF}
C {lab_pin.sym} 4020 -270 0 0 {name=l64 sig_type=std_logic lab=VBIF}
N 4060 -330 4100 -330 {lab=EN}
T {VBIF charger on slow ramps, a
follower from EN while the stack
carries less than ~50 %; 20 um,
since a wider gate slows EN
(100 um: if_gm 1.40 V, 1 us ramp)} 3620 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/schottky_nbl1.sym} 4640 -550 0 0 {name=DKC
model=schottky_nbl1
spiceprefix=X
Nx=10
Ny=1}
N 4520 -580 4640 -580 {lab=KICK}
N 4640 -520 4640 -490 {lab=VSS}
N 4650 -540 4650 -510 {lab=VSS}
N 4650 -510 4640 -510 {lab=VSS}
C {lab_pin.sym} 4640 -490 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {Schottky clamp: KICK stops near
-0.4 V while VCC falls, so each
power-up gets nearly all the kick;
Nx=10 (136 ohm) for CEK's 0.4 mA
on a 100 ns fall} 4290 -640 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 4520 -410 0 0 {name=RK
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
w=0.5u
l=192.038u
value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
N 4520 -380 4520 -350 {lab=VSS}
C {lab_pin.sym} 4520 -350 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {100 k: tau ~1.7 us with CEK, long
enough to keep MSU on through a
1 us ramp; clears DKC's -0.4 V} 4560 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 4440 -500 0 1 {name=CP_KICK
model=cparasitic
spiceprefix=X
C=5f}
N 4440 -530 4520 -530 {lab=KICK}
N 4440 -470 4440 -440 {lab=VSS}
C {lab_pin.sym} 4440 -440 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {wire load of KICK} 4240 -505 0 0 0.2 0.2 {}
