v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det: squaring detector for test mode, with a matched reference branch and a follower to test_sw} -900 -1440 0 0 0.4 0.4 {}
T {QA takes the combiner node IN through CC, QB sits on the RF ground V_BB, both on the tail I_T. Their common emitter E moves by v/2 + Vt ln cosh(v/2Vt).
RF and CF filter off the RF half. The DC rise Vt ln cosh(v/2Vt) ~ v^2/(16 Vt) is even in v, so the 2xLO common mode on CN makes no odd-order cross term with
the wanted tone and its image, and the law stays square with the LO on. QD turns the rise into current, I_D exp(dV_E/Vt), a relative rise x = k v^2/(4 Vt^2).
The translinear loop fixes I_D: V_BB = 2 Vbe(I_s) of QS1 and QS2, so Vbe_A(I_T/2) + Vbe_D(I_D) = 2 Vbe(I_s) and I_D = I_s^2/(I_T/2).
Every current mirrors QC in bias (VDB is always on, ~30 uA a unit), so no HBT is starved with test off or without IREF. The reference branch is the same loop
without RF (QRA at half the tail), read only as a bias screen. The cascodes on VCAS hold QM, QD and QR at ~Vbe, and QL holds the pair collectors one Vbe
below VCC, so no HBT sees more than ~1.25 V. The follower reads DN, RN or VCC itself (its own offset) as SEL_REF and SEL_ZERO choose, and its 2 mA sink
runs only while DBIAS is high. SEL_REF, SEL_ZERO and DBIAS are VCC-domain logic from lvl_shift. The CP_ capacitors are estimated wire loads.} -900 -1380 0 0 0.2 0.2 {}
T {RF input} -900 -1080 0 0 0.3 0.3 {}
T {Bias loop: V_BB = 2 Vbe(I_s)} -420 -1080 0 0 0.3 0.3 {}
T {Squaring pair, tail, filter and QD} 1000 -1080 0 0 0.3 0.3 {}
T {Reference branch: the same loop without RF} 2340 -1080 0 0 0.3 0.3 {}
T {Select} 3600 -1080 0 0 0.3 0.3 {}
T {Follower and switched sink} 4440 -1080 0 0 0.3 0.3 {}
T {~50 fF: 0.85 of CN on QA's base at 5.2 GHz,
a light load on CN (612 ohm)} -880 -410 0 0 0.2 0.2 {}
T {mirror diode at I_s. Wide, so Vsg ~1.05 V at
slow_cold leaves MP2 0.67 V, saturated} -420 -905 0 0 0.2 0.2 {}
T {cascode on VCAS: QM at ~Vbe (0.69 V at
fast_hot 2.65 V), not VCC - Vsg = 1.3 V} -420 -800 0 0 0.2 0.2 {}
T {one QC unit (~30 uA) each,
two give I_s = 60 uA} -420 -585 0 0 0.2 0.2 {}
T {I_s into V_BB,
1:1 with MP1} 285 -985 0 0 0.2 0.2 {}
T {upper diode of V_BB = 2 Vbe(I_s),
Nx 1 as the pair and QD, so
I_D = I_s^2/(I_T/2) = 60 uA} 370 -775 0 0 0.2 0.2 {}
T {lower diode of V_BB} 345 -620 0 0 0.2 0.2 {}
T {100 kohm bleeder: V_BB comes
up with VCC before the mirror} 495 -985 0 0 0.2 0.2 {}
T {0.5 pF, half of V_BB's 1 pF} 620 -565 0 0 0.2 0.2 {}
T {other half to VCC: V_BB follows half
of a fast VCC step, as CT does} 735 -985 0 0 0.2 0.2 {}
T {HBT diode, CT = VCC - Vbe, pair Vce 0.68 V
(slow_cold) to 1.24 V (fast_hot). Two Nx 2} 1440 -905 0 0 0.2 0.2 {}
T {20 kohm feed from V_BB,
>> 612 ohm of CC, and its
base current drops 4 mV} 1015 -660 0 0 0.2 0.2 {}
T {QA with the RF, QB on
its RF ground, Nx 1 as
QS1, QS2 and QD in the
translinear loop} 1235 -700 0 0 0.2 0.2 {}
T {RBB as RBA: the pair stays balanced} 1430 -680 0 0 0.2 0.2 {}
T {CBB ~0.25 pF, half of QB's RF ground,
CBB2 the other half to VCC} 1620 -620 0 0 0.2 0.2 {}
T {four ~30 uA units,
I_T = 120 uA: E follows
the RF through ~210 ohm} 1375 -180 0 0 0.2 0.2 {}
T {5 kohm with CF (~183 fF): 170 MHz,
E's 16 mV of RF < 1 mV at QD} 1580 -300 0 0 0.2 0.2 {}
T {turns E's DC rise into current,
I_D exp(dV_E/Vt)} 2160 -160 0 0 0.2 0.2 {}
T {cascode on VCAS holds QD's
collector at ~Vbe, 12u for 60 uA} 2200 -420 0 0 0.2 0.2 {}
T {RLD ~7.5 kohm, 60 uA drops ~0.39 V.
x ~0.1 at -30 dBm IF gives ~35 mV on DN} 2360 -760 0 0 0.2 0.2 {}
T {CFD ~97 fF to VCC: 0.7 ns with RLD,
follows VCC as the load does} 2360 -700 0 0 0.2 0.2 {}
T {RBR, CBR, CBR2: the same feed
and halves as RBB, CBB, CBB2} 2400 -350 0 0 0.2 0.2 {}
T {one device at half the tail:
QA and QB's density, so
ER = E without RF} 2880 -480 0 0 0.2 0.2 {}
T {2 x 30 uA = I_T/2} 2820 -150 0 0 0.2 0.2 {}
T {RFR, CFRF: the same
filter as RF and CF} 2980 -300 0 0 0.2 0.2 {}
T {matched reference of QD} 3280 -160 0 0 0.2 0.2 {}
T {MCR, RLR, CFR: the same
cascode, load and filter} 3300 -440 0 0 0.2 0.2 {}
T {MSD1, MSD2 in series select DN while SEL_REF
and SEL_ZERO are low. 6u, as 2u left a slow tail} 3600 -830 0 0 0.2 0.2 {}
T {MSR: RN by SEL_REF,
as wide as the DN pair} 3900 -710 0 0 0.2 0.2 {}
T {MSZ: VCC, the top of the loads,
by SEL_ZERO: the follower's offset} 4230 -710 0 0 0.2 0.2 {}
T {select inverters (VCC domain)} 3900 -120 0 0 0.2 0.2 {}
T {2 mA follower, ~60 ohm, TEST's 50 pF settles
in ~4 ns. 240u doubled the gate load on DN} 4600 -530 0 0 0.2 0.2 {}
T {enables the sink with DBIAS,
wide so it costs little headroom} 4700 -290 0 0 0.2 0.2 {}
T {20 VSINK units, 2 mA in test mode:
TEST falls at 40 mV/ns into 50 pF} 4630 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -40 -600 0 0 {name=QM[1..2] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -740 0 0 {name=MCM model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=12u l=1u}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -880 0 1 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=4 m=1 w=24u l=1u}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -880 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X ng=4 m=1 w=24u l=1u}
C {sg13g2_pr/npn13G2.sym} 240 -740 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 240 -600 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 480 -880 0 0 {name=RBL model=rppd body=VSS spiceprefix=X b=0 m=1 w=0.5u l=194.343u value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=CVB model=cap_cmim spiceprefix=X m=1 w=18.4u l=18.4u}
C {sg13g2_pr/cap_cmim.sym} 720 -880 2 1 {name=CVB2 model=cap_cmim spiceprefix=X m=1 w=18.4u l=18.4u}
C {sg13g2_pr/npn13G2.sym} 1300 -880 0 0 {name=QL[1..2] model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/cap_cmim.sym} -700 -440 3 0 {name=CC model=cap_cmim spiceprefix=X m=1 w=5.75u l=5.75u}
C {sg13g2_pr/rppd.sym} 1000 -530 0 0 {name=RBA model=rppd body=VSS spiceprefix=X b=0 m=1 w=0.5u l=38.8u value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/rppd.sym} 1540 -530 0 0 {name=RBB model=rppd body=VSS spiceprefix=X b=0 m=1 w=0.5u l=38.8u value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cmim.sym} 1640 -410 0 0 {name=CBB model=cap_cmim spiceprefix=X m=1 w=12.9u l=12.9u}
C {sg13g2_pr/cap_cmim.sym} 1760 -500 2 1 {name=CBB2 model=cap_cmim spiceprefix=X m=1 w=12.9u l=12.9u}
C {sg13g2_pr/npn13G2.sym} 1200 -440 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1440 -440 0 1 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1300 -260 0 0 {name=QT[1..4] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1420 -320 0 0 {name=RF model=rppd body=VSS spiceprefix=X b=0 m=1 w=0.5u l=9.7u value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cmim.sym} 1560 -170 0 0 {name=CF model=cap_cmim spiceprefix=X m=1 w=11u l=11u}
C {sg13g2_pr/npn13G2.sym} 2080 -200 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -360 0 0 {name=MCD model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=12u l=1u}
C {sg13g2_pr/rppd.sym} 2100 -700 0 0 {name=RLD model=rppd body=VSS spiceprefix=X b=0 m=1 w=1u l=29u value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cmim.sym} 2240 -700 2 1 {name=CFD model=cap_cmim spiceprefix=X m=1 w=8u l=8u}
C {sg13g2_pr/rppd.sym} 2480 -530 0 0 {name=RBR model=rppd body=VSS spiceprefix=X b=0 m=1 w=0.5u l=38.8u value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cmim.sym} 2580 -410 0 0 {name=CBR model=cap_cmim spiceprefix=X m=1 w=12.9u l=12.9u}
C {sg13g2_pr/cap_cmim.sym} 2360 -500 2 1 {name=CBR2 model=cap_cmim spiceprefix=X m=1 w=12.9u l=12.9u}
C {sg13g2_pr/npn13G2.sym} 2740 -440 0 0 {name=QRA model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2740 -260 0 0 {name=QRT[1..2] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2860 -320 0 0 {name=RFR model=rppd body=VSS spiceprefix=X b=0 m=1 w=0.5u l=9.7u value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cmim.sym} 3000 -170 0 0 {name=CFRF model=cap_cmim spiceprefix=X m=1 w=11u l=11u}
C {sg13g2_pr/npn13G2.sym} 3200 -200 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -360 0 0 {name=MCR model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=12u l=1u}
C {sg13g2_pr/rppd.sym} 3220 -700 0 0 {name=RLR model=rppd body=VSS spiceprefix=X b=0 m=1 w=1u l=29u value="expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )"}
C {sg13g2_pr/cap_cmim.sym} 3360 -700 2 1 {name=CFR model=cap_cmim spiceprefix=X m=1 w=8u l=8u}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -700 0 0 {name=MSD1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=6u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -560 0 0 {name=MSD2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=6u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} 3980 -560 0 0 {name=MSR model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=6u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 -560 0 0 {name=MSZ model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=6u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 -340 0 0 {name=MIRP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 -200 0 0 {name=MIRN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} 3860 -340 0 0 {name=MIZP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 -200 0 0 {name=MIZN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 -460 0 0 {name=MF model=sg13_hv_nmos spiceprefix=X ng=24 m=1 w=120u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 -320 0 0 {name=MFS model=sg13_hv_nmos spiceprefix=X ng=12 m=1 w=60u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 -200 0 0 {name=MK model=sg13_hv_nmos spiceprefix=X ng=40 m=1 w=200u l=1u}
C {sg13g2_pr/cap_cpara.sym} -500 -410 0 0 {name=CP_BA model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 1880 -410 0 0 {name=CP_BB model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 1120 -350 0 0 {name=CP_E model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} 1680 -170 0 0 {name=CP_F model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 840 -740 0 0 {name=CP_VBB model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} 1540 -750 0 0 {name=CP_CT model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} 2220 -530 0 0 {name=CP_DN model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} 3340 -530 0 0 {name=CP_RN model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} 4320 -430 0 0 {name=CP_FI model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} 4640 -350 0 0 {name=CP_FO model=cparasitic spiceprefix=X C=15f}
C {sg13g2_pr/cap_cpara.sym} 2200 -240 0 0 {name=CP_XD model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 3320 -240 0 0 {name=CP_XR model=cparasitic spiceprefix=X C=3f}
C {ipin.sym} -900 -440 0 0 {name=p1 lab=IN}
C {iopin.sym} -300 -1000 0 1 {name=p2 lab=VCC}
C {iopin.sym} -900 -60 0 1 {name=p3 lab=VSS}
C {ipin.sym} -900 -740 0 0 {name=p4 lab=VCAS}
C {ipin.sym} -900 -600 0 0 {name=p5 lab=VDB}
C {ipin.sym} 4380 -200 0 0 {name=p6 lab=VSINK}
C {ipin.sym} 4380 -320 0 0 {name=p7 lab=DBIAS}
C {ipin.sym} 3600 -700 0 0 {name=p8 lab=SEL_REF}
C {ipin.sym} 3600 -560 0 0 {name=p9 lab=SEL_ZERO}
C {opin.sym} 4760 -380 0 0 {name=p10 lab=FO}
N -300 -1000 -20 -1000 {lab=VCC}
N -20 -1000 260 -1000 {lab=VCC}
N 260 -1000 480 -1000 {lab=VCC}
N 480 -1000 720 -1000 {lab=VCC}
N 720 -1000 1280 -1000 {lab=VCC}
N 1280 -1000 1320 -1000 {lab=VCC}
N 1320 -1000 2100 -1000 {lab=VCC}
N 2100 -1000 2240 -1000 {lab=VCC}
N 2240 -1000 3220 -1000 {lab=VCC}
N 3220 -1000 3360 -1000 {lab=VCC}
N 3360 -1000 4200 -1000 {lab=VCC}
N 4200 -1000 4500 -1000 {lab=VCC}
N -900 -60 1320 -60 {lab=VSS}
N 1320 -60 1360 -60 {lab=VSS}
N 1360 -60 1560 -60 {lab=VSS}
N 1560 -60 1680 -60 {lab=VSS}
N 1680 -60 2100 -60 {lab=VSS}
N 2100 -60 2140 -60 {lab=VSS}
N 2140 -60 2760 -60 {lab=VSS}
N 2760 -60 2800 -60 {lab=VSS}
N 2800 -60 3000 -60 {lab=VSS}
N 3000 -60 3220 -60 {lab=VSS}
N 3220 -60 3260 -60 {lab=VSS}
N 3260 -60 3880 -60 {lab=VSS}
N 3880 -60 4200 -60 {lab=VSS}
N 4200 -60 4500 -60 {lab=VSS}
N -900 -440 -730 -440 {lab=IN}
N -670 -440 -500 -440 {lab=BA}
N -500 -440 1000 -440 {lab=BA}
N 1000 -440 1180 -440 {lab=BA}
C {lab_wire.sym} -560 -440 0 0 {name=l1 lab=BA}
N -500 -380 -500 -360 {lab=VSS}
C {lab_pin.sym} -500 -360 0 1 {name=l2 lab=VSS}
N -20 -880 -30 -880 {lab=VCC}
N -30 -880 -30 -910 {lab=VCC}
N -30 -910 -20 -910 {lab=VCC}
N -20 -910 -20 -1000 {lab=VCC}
N 260 -880 270 -880 {lab=VCC}
N 270 -880 270 -910 {lab=VCC}
N 270 -910 260 -910 {lab=VCC}
N 260 -910 260 -1000 {lab=VCC}
N 20 -880 60 -880 {lab=PD}
N 60 -880 220 -880 {lab=PD}
N 60 -880 60 -820 {lab=PD}
N 60 -820 -20 -820 {lab=PD}
N -20 -850 -20 -820 {lab=PD}
N -20 -820 -20 -770 {lab=PD}
C {lab_wire.sym} 40 -820 0 0 {name=l3 lab=PD}
N -900 -740 -60 -740 {lab=VCAS}
N -20 -740 -10 -740 {lab=VSS}
N -10 -740 -10 -680 {lab=VSS}
C {lab_pin.sym} -10 -680 0 1 {name=l4 lab=VSS}
N -20 -710 -20 -630 {lab=PM}
C {lab_wire.sym} -20 -670 0 0 {name=l5 lab=PM}
N -900 -600 -60 -600 {lab=VDB}
N -20 -570 -20 -520 {lab=VSS}
N -20 -600 20 -600 {lab=VSS}
N 20 -600 20 -520 {lab=VSS}
N 260 -850 260 -800 {lab=VBB}
N 260 -800 260 -770 {lab=VBB}
N 220 -740 200 -740 {lab=VBB}
N 200 -740 200 -800 {lab=VBB}
N 200 -800 260 -800 {lab=VBB}
N 260 -740 320 -740 {lab=VSS}
C {lab_pin.sym} 320 -740 0 1 {name=l6 lab=VSS}
N 260 -710 260 -670 {lab=NS}
N 260 -670 260 -630 {lab=NS}
N 220 -600 200 -600 {lab=NS}
N 200 -600 200 -670 {lab=NS}
N 200 -670 260 -670 {lab=NS}
C {lab_wire.sym} 240 -670 0 0 {name=l7 lab=NS}
N 260 -570 260 -520 {lab=VSS}
N 260 -600 300 -600 {lab=VSS}
N 300 -600 300 -520 {lab=VSS}
N -20 -520 20 -520 {lab=VSS}
N 20 -520 260 -520 {lab=VSS}
N 260 -520 300 -520 {lab=VSS}
N 300 -520 600 -520 {lab=VSS}
N 600 -520 680 -520 {lab=VSS}
C {lab_pin.sym} 680 -520 0 1 {name=l8 lab=VSS}
N 260 -800 480 -800 {lab=VBB}
N 480 -800 600 -800 {lab=VBB}
N 600 -800 720 -800 {lab=VBB}
N 720 -800 840 -800 {lab=VBB}
N 840 -800 1000 -800 {lab=VBB}
N 1000 -800 1000 -560 {lab=VBB}
C {lab_wire.sym} 940 -800 0 0 {name=l9 lab=VBB}
N 480 -910 480 -1000 {lab=VCC}
N 480 -850 480 -800 {lab=VBB}
N 600 -800 600 -630 {lab=VBB}
N 600 -570 600 -520 {lab=VSS}
N 720 -800 720 -850 {lab=VBB}
N 720 -910 720 -1000 {lab=VCC}
N 840 -800 840 -770 {lab=VBB}
N 840 -710 840 -690 {lab=VSS}
C {lab_pin.sym} 840 -690 0 1 {name=l10 lab=VSS}
N 1000 -500 1000 -440 {lab=BA}
N 1320 -910 1320 -1000 {lab=VCC}
N 1280 -880 1280 -1000 {lab=VCC}
N 1320 -850 1320 -780 {lab=CT}
N 1320 -880 1380 -880 {lab=VSS}
C {lab_pin.sym} 1380 -880 0 1 {name=l11 lab=VSS}
N 1220 -780 1320 -780 {lab=CT}
N 1320 -780 1420 -780 {lab=CT}
N 1420 -780 1540 -780 {lab=CT}
C {lab_wire.sym} 1280 -780 0 0 {name=l12 lab=CT}
N 1540 -720 1540 -700 {lab=VSS}
C {lab_pin.sym} 1540 -700 0 1 {name=l13 lab=VSS}
N 1220 -470 1220 -780 {lab=CT}
N 1420 -470 1420 -780 {lab=CT}
N 1220 -440 1420 -440 {lab=VSS}
C {lab_wire.sym} 1340 -440 0 0 {name=l14 lab=VSS}
N 1220 -410 1220 -380 {lab=E}
N 1420 -410 1420 -380 {lab=E}
N 1120 -380 1220 -380 {lab=E}
N 1220 -380 1320 -380 {lab=E}
N 1320 -380 1420 -380 {lab=E}
N 1420 -380 1420 -350 {lab=E}
C {lab_wire.sym} 1280 -380 0 0 {name=l15 lab=E}
N 1120 -320 1120 -300 {lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=l16 lab=VSS}
N 1320 -380 1320 -290 {lab=E}
N 1280 -260 1240 -260 {lab=VDB}
C {lab_pin.sym} 1240 -260 0 0 {name=l17 lab=VDB}
N 1320 -230 1320 -60 {lab=VSS}
N 1320 -260 1360 -260 {lab=VSS}
N 1360 -260 1360 -60 {lab=VSS}
N 1420 -290 1420 -200 {lab=F}
N 1420 -200 1560 -200 {lab=F}
N 1560 -200 1680 -200 {lab=F}
N 1680 -200 2060 -200 {lab=F}
C {lab_wire.sym} 1500 -200 0 0 {name=l18 lab=F}
N 1560 -140 1560 -60 {lab=VSS}
N 1680 -140 1680 -60 {lab=VSS}
N 1540 -560 1540 -600 {lab=VBB}
C {lab_pin.sym} 1540 -600 0 1 {name=l19 lab=VBB}
N 1540 -500 1540 -440 {lab=BB}
N 1460 -440 1540 -440 {lab=BB}
N 1540 -440 1640 -440 {lab=BB}
N 1640 -440 1760 -440 {lab=BB}
N 1760 -440 1880 -440 {lab=BB}
C {lab_wire.sym} 1510 -440 0 0 {name=l20 lab=BB}
N 1640 -380 1640 -360 {lab=VSS}
C {lab_pin.sym} 1640 -360 0 1 {name=l21 lab=VSS}
N 1760 -470 1760 -440 {lab=BB}
N 1760 -530 1760 -550 {lab=VCC}
C {lab_pin.sym} 1760 -550 0 1 {name=l22 lab=VCC}
N 1880 -380 1880 -360 {lab=VSS}
C {lab_pin.sym} 1880 -360 0 0 {name=l23 lab=VSS}
N 2100 -170 2100 -60 {lab=VSS}
N 2100 -200 2140 -200 {lab=VSS}
N 2140 -200 2140 -60 {lab=VSS}
N 2060 -360 2020 -360 {lab=VCAS}
C {lab_pin.sym} 2020 -360 0 0 {name=l24 lab=VCAS}
N 2100 -360 2110 -360 {lab=VSS}
N 2110 -360 2110 -300 {lab=VSS}
C {lab_pin.sym} 2110 -300 0 1 {name=l25 lab=VSS}
N 2100 -330 2100 -270 {lab=XD}
N 2100 -270 2100 -230 {lab=XD}
N 2100 -270 2200 -270 {lab=XD}
C {lab_wire.sym} 2170 -270 0 0 {name=l26 lab=XD}
N 2200 -210 2200 -190 {lab=VSS}
C {lab_pin.sym} 2200 -190 0 1 {name=l27 lab=VSS}
N 2100 -730 2100 -1000 {lab=VCC}
N 2100 -670 2100 -640 {lab=DN}
N 2100 -640 2100 -560 {lab=DN}
N 2100 -560 2100 -390 {lab=DN}
C {lab_wire.sym} 2100 -600 0 0 {name=l28 lab=DN}
N 2240 -730 2240 -1000 {lab=VCC}
N 2100 -640 2240 -640 {lab=DN}
N 2240 -640 2240 -670 {lab=DN}
N 2100 -560 2220 -560 {lab=DN}
N 2220 -500 2220 -480 {lab=VSS}
C {lab_pin.sym} 2220 -480 0 1 {name=l29 lab=VSS}
N 2360 -470 2360 -440 {lab=BR}
N 2360 -530 2360 -550 {lab=VCC}
C {lab_pin.sym} 2360 -550 0 1 {name=l30 lab=VCC}
N 2480 -560 2480 -600 {lab=VBB}
C {lab_pin.sym} 2480 -600 0 1 {name=l31 lab=VBB}
N 2480 -500 2480 -440 {lab=BR}
N 2360 -440 2480 -440 {lab=BR}
N 2480 -440 2580 -440 {lab=BR}
N 2580 -440 2720 -440 {lab=BR}
C {lab_wire.sym} 2440 -440 0 0 {name=l32 lab=BR}
N 2580 -380 2580 -360 {lab=VSS}
C {lab_pin.sym} 2580 -360 0 1 {name=l33 lab=VSS}
N 2760 -470 2760 -540 {lab=CT}
C {lab_pin.sym} 2760 -540 0 1 {name=l34 lab=CT}
N 2760 -440 2820 -440 {lab=VSS}
C {lab_pin.sym} 2820 -440 0 1 {name=l35 lab=VSS}
N 2760 -410 2760 -380 {lab=ER}
N 2760 -380 2860 -380 {lab=ER}
N 2860 -380 2860 -350 {lab=ER}
N 2760 -380 2760 -290 {lab=ER}
C {lab_wire.sym} 2830 -380 0 0 {name=l36 lab=ER}
N 2720 -260 2680 -260 {lab=VDB}
C {lab_pin.sym} 2680 -260 0 0 {name=l37 lab=VDB}
N 2760 -230 2760 -60 {lab=VSS}
N 2760 -260 2800 -260 {lab=VSS}
N 2800 -260 2800 -60 {lab=VSS}
N 2860 -290 2860 -200 {lab=FR}
N 2860 -200 3000 -200 {lab=FR}
N 3000 -200 3180 -200 {lab=FR}
C {lab_wire.sym} 2940 -200 0 0 {name=l38 lab=FR}
N 3000 -140 3000 -60 {lab=VSS}
N 3220 -170 3220 -60 {lab=VSS}
N 3220 -200 3260 -200 {lab=VSS}
N 3260 -200 3260 -60 {lab=VSS}
N 3180 -360 3140 -360 {lab=VCAS}
C {lab_pin.sym} 3140 -360 0 0 {name=l39 lab=VCAS}
N 3220 -360 3230 -360 {lab=VSS}
N 3230 -360 3230 -300 {lab=VSS}
C {lab_pin.sym} 3230 -300 0 1 {name=l40 lab=VSS}
N 3220 -330 3220 -270 {lab=XR}
N 3220 -270 3220 -230 {lab=XR}
N 3220 -270 3320 -270 {lab=XR}
C {lab_wire.sym} 3290 -270 0 0 {name=l41 lab=XR}
N 3320 -210 3320 -190 {lab=VSS}
C {lab_pin.sym} 3320 -190 0 1 {name=l42 lab=VSS}
N 3220 -730 3220 -1000 {lab=VCC}
N 3220 -670 3220 -640 {lab=RN}
N 3220 -640 3220 -560 {lab=RN}
N 3220 -560 3220 -390 {lab=RN}
C {lab_wire.sym} 3220 -600 0 0 {name=l43 lab=RN}
N 3360 -730 3360 -1000 {lab=VCC}
N 3220 -640 3360 -640 {lab=RN}
N 3360 -640 3360 -670 {lab=RN}
N 3220 -560 3340 -560 {lab=RN}
N 3340 -500 3340 -480 {lab=VSS}
C {lab_pin.sym} 3340 -480 0 1 {name=l44 lab=VSS}
N 3800 -730 3800 -770 {lab=DN}
C {lab_pin.sym} 3800 -770 0 0 {name=l45 lab=DN}
N 3600 -700 3760 -700 {lab=SEL_REF}
N 3800 -700 3810 -700 {lab=VCC}
N 3810 -700 3810 -750 {lab=VCC}
C {lab_pin.sym} 3810 -750 0 1 {name=l46 lab=VCC}
N 3800 -670 3800 -590 {lab=DM}
C {lab_wire.sym} 3800 -630 0 0 {name=l47 lab=DM}
N 3600 -560 3680 -560 {lab=SEL_ZERO}
N 3680 -560 3760 -560 {lab=SEL_ZERO}
N 3800 -560 3810 -560 {lab=VCC}
N 3810 -560 3810 -610 {lab=VCC}
C {lab_pin.sym} 3810 -610 0 1 {name=l48 lab=VCC}
N 3800 -530 3800 -460 {lab=FI}
N 4000 -590 4000 -630 {lab=RN}
C {lab_pin.sym} 4000 -630 0 0 {name=l49 lab=RN}
N 3960 -560 3920 -560 {lab=SRB}
C {lab_pin.sym} 3920 -560 0 0 {name=l50 lab=SRB}
N 4000 -560 4010 -560 {lab=VCC}
N 4010 -560 4010 -610 {lab=VCC}
C {lab_pin.sym} 4010 -610 0 1 {name=l51 lab=VCC}
N 4000 -530 4000 -460 {lab=FI}
N 4200 -590 4200 -1000 {lab=VCC}
N 4200 -560 4210 -560 {lab=VCC}
N 4210 -560 4210 -590 {lab=VCC}
N 4210 -590 4200 -590 {lab=VCC}
N 4160 -560 4120 -560 {lab=SZB}
C {lab_pin.sym} 4120 -560 0 0 {name=l52 lab=SZB}
N 4200 -530 4200 -460 {lab=FI}
N 3800 -460 4000 -460 {lab=FI}
N 4000 -460 4200 -460 {lab=FI}
N 4200 -460 4320 -460 {lab=FI}
N 4320 -460 4460 -460 {lab=FI}
C {lab_wire.sym} 4100 -460 0 0 {name=l53 lab=FI}
N 4320 -400 4320 -380 {lab=VSS}
C {lab_pin.sym} 4320 -380 0 1 {name=l54 lab=VSS}
N 3680 -560 3680 -270 {lab=SEL_ZERO}
N 3680 -270 3820 -270 {lab=SEL_ZERO}
N 3820 -340 3820 -270 {lab=SEL_ZERO}
N 3820 -270 3820 -200 {lab=SEL_ZERO}
N 3820 -340 3840 -340 {lab=SEL_ZERO}
N 3820 -200 3840 -200 {lab=SEL_ZERO}
N 3880 -370 3880 -400 {lab=VCC}
C {lab_pin.sym} 3880 -400 0 1 {name=l55 lab=VCC}
N 3880 -340 3890 -340 {lab=VCC}
N 3890 -340 3890 -370 {lab=VCC}
N 3890 -370 3880 -370 {lab=VCC}
N 3880 -310 3880 -270 {lab=SZB}
N 3880 -270 3880 -230 {lab=SZB}
N 3880 -270 3940 -270 {lab=SZB}
C {lab_pin.sym} 3940 -270 0 1 {name=l56 lab=SZB}
N 3880 -170 3880 -60 {lab=VSS}
N 3880 -200 3890 -200 {lab=VSS}
N 3890 -200 3890 -170 {lab=VSS}
N 3890 -170 3880 -170 {lab=VSS}
N 4140 -340 4140 -270 {lab=SEL_REF}
N 4140 -270 4140 -200 {lab=SEL_REF}
N 4140 -340 4160 -340 {lab=SEL_REF}
N 4140 -200 4160 -200 {lab=SEL_REF}
N 4140 -270 4100 -270 {lab=SEL_REF}
C {lab_pin.sym} 4100 -270 0 0 {name=l57 lab=SEL_REF}
N 4200 -370 4200 -400 {lab=VCC}
C {lab_pin.sym} 4200 -400 0 1 {name=l58 lab=VCC}
N 4200 -340 4210 -340 {lab=VCC}
N 4210 -340 4210 -370 {lab=VCC}
N 4210 -370 4200 -370 {lab=VCC}
N 4200 -310 4200 -270 {lab=SRB}
N 4200 -270 4200 -230 {lab=SRB}
N 4200 -270 4260 -270 {lab=SRB}
C {lab_pin.sym} 4260 -270 0 1 {name=l59 lab=SRB}
N 4200 -170 4200 -60 {lab=VSS}
N 4200 -200 4210 -200 {lab=VSS}
N 4210 -200 4210 -170 {lab=VSS}
N 4210 -170 4200 -170 {lab=VSS}
N 4500 -490 4500 -1000 {lab=VCC}
N 4500 -460 4510 -460 {lab=VSS}
N 4510 -460 4510 -400 {lab=VSS}
C {lab_pin.sym} 4510 -400 0 1 {name=l60 lab=VSS}
N 4500 -430 4500 -380 {lab=FO}
N 4500 -380 4500 -350 {lab=FO}
N 4500 -380 4640 -380 {lab=FO}
N 4640 -380 4760 -380 {lab=FO}
N 4640 -320 4640 -300 {lab=VSS}
C {lab_pin.sym} 4640 -300 0 1 {name=l61 lab=VSS}
N 4380 -320 4460 -320 {lab=DBIAS}
N 4500 -320 4510 -320 {lab=VSS}
N 4510 -320 4510 -260 {lab=VSS}
C {lab_pin.sym} 4510 -260 0 1 {name=l62 lab=VSS}
N 4500 -290 4500 -230 {lab=FK}
C {lab_wire.sym} 4500 -250 0 0 {name=l63 lab=FK}
N 4380 -200 4460 -200 {lab=VSINK}
N 4500 -170 4500 -60 {lab=VSS}
N 4500 -200 4510 -200 {lab=VSS}
N 4510 -200 4510 -170 {lab=VSS}
N 4510 -170 4500 -170 {lab=VSS}
