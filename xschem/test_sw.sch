v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test_sw: test pin switches with break-before-make} -1040 -1120 0 0 0.4 0.4 {}
T {S1 (MS1 and MS1N, an sg13_hv transmission gate) passes the detector follower output FO (~1.1-1.6 V)
onto TEST, into the tester's 1 Mohm // 50 pF. S2 (MS2) passes the sink current of IREP, the 1:10 tail
replica, from a tester pin held at 1.0 V. Break-before-make in the VCC domain: each switch closes only
when the other's gate is seen off through a slow inverter (S1K, S2K), so a TEST_SEL change never closes
both onto the tester pin. With DBIAS and REP_ON both low (test off, or DVDD absent) both are open.} -1040 -1070 0 0 0.2 0.2 {}
C {ipin.sym} -40 -440 0 0 {name=p0 lab=FO}
C {iopin.sym} -40 60 0 1 {name=p1 lab=IREP}
C {ipin.sym} -1040 -600 0 0 {name=p2 lab=DBIAS}
C {ipin.sym} -1040 -40 0 0 {name=p3 lab=REP_ON}
C {iopin.sym} 640 -180 0 0 {name=p4 lab=TEST}
C {iopin.sym} -1040 -760 0 1 {name=p5 lab=VCC}
C {iopin.sym} -1040 230 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MS1 model=sg13_hv_pmos spiceprefix=X ng=32 m=1 w=160u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -300 2 1 {name=MS1N model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=160u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -40 0 0 {name=MS2 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=20u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -660 0 0 {name=MA1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -660 0 0 {name=MA2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -540 0 0 {name=MA3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -420 0 0 {name=MA4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} -520 -660 0 0 {name=ME1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 -540 0 0 {name=ME2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -660 0 0 {name=MF1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=2u}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 -540 0 0 {name=MF2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=2u}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -100 0 0 {name=MB1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -100 0 0 {name=MB2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 20 0 0 {name=MB3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 140 0 0 {name=MB4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} -520 -100 0 0 {name=MC1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.45u}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 20 0 0 {name=MC2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -100 0 0 {name=MD1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=2u}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 20 0 0 {name=MD2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=2u}
C {sg13g2_pr/cap_cpara.sym} 540 -150 0 0 {name=CP_TEST model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/cap_cpara.sym} 0 -410 0 0 {name=CP_FO model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} 0 90 0 0 {name=CP_IREP model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} -560 -440 0 1 {name=CP_S1B model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} -380 110 0 1 {name=CP_S2 model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} -200 -10 0 0 {name=CP_S2K model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} -380 -440 0 1 {name=CP_S1 model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} -200 -570 0 0 {name=CP_S1K model=cparasitic spiceprefix=X C=3f}
T {S1B = NAND(DBIAS, S2K): S1 closes
(S1B low) only with DBIAS high and
S2's gate seen low. MA1, MA2 pull-ups
1u; MA3, MA4 series pull-downs 2u} -1040 -900 0 0 0.2 0.2 {}
T {ME1 2u, ME2 1u:
S1's nmos-gate
driver (S1B
inverted)} -580 -900 0 0 0.2 0.2 {}
T {MF1, MF2 0.3u/2u: senses
S1's nmos gate, a slow (long)
inverter, ~1 ns of break
before S2 closes} -400 -900 0 0 0.2 0.2 {}
T {S2B = NAND(REP_ON, S1K): S2 closes
only with REP_ON high and S1's nmos
gate seen low (S1 open). MB1, MB2
pull-ups 1u; MB3, MB4 series 2u} -1040 -310 0 0 0.2 0.2 {}
T {MC1 2u, MC2 1u:
S2's gate driver
(S2B inverted)} -580 -310 0 0 0.2 0.2 {}
T {MD1, MD2 0.3u/2u: senses
S2's gate, ~1 ns of break
before S1 closes} -400 -310 0 0 0.2 0.2 {}
T {MS1 160u/0.45u: ~0.12 kohm at a 1.4 V source (ss, -40 C),
~80 ohm with MS1N; with the follower the tester's 50 pF
settles in ~4 ns (40u took 8.7 ns); off < 10 nA.
MS1N 160u/0.45u: at ss, -40 C, 2.35 V the pmos alone
does not pass FO ~1.0 V} 0 -640 0 0 0.2 0.2 {}
T {MS2 20u/0.45u: ~0.4 kohm
at the 1.0 V pin, 0.1 V
drop at 0.3 mA} 440 -70 0 0 0.2 0.2 {}
T {CP_*: estimated wire loads of their nets} -1040 300 0 0 0.2 0.2 {}
N -1040 -760 -880 -760 {lab=VCC}
N -880 -760 -680 -760 {lab=VCC}
N -680 -760 -500 -760 {lab=VCC}
N -500 -760 -320 -760 {lab=VCC}
N -880 -760 -880 -690 {lab=VCC}
N -680 -760 -680 -690 {lab=VCC}
N -500 -760 -500 -690 {lab=VCC}
N -320 -760 -320 -690 {lab=VCC}
N -880 -660 -870 -660 {lab=VCC}
N -870 -660 -870 -690 {lab=VCC}
N -870 -690 -880 -690 {lab=VCC}
N -680 -660 -670 -660 {lab=VCC}
N -670 -660 -670 -690 {lab=VCC}
N -670 -690 -680 -690 {lab=VCC}
N -500 -660 -490 -660 {lab=VCC}
N -490 -660 -490 -690 {lab=VCC}
N -490 -690 -500 -690 {lab=VCC}
N -320 -660 -310 -660 {lab=VCC}
N -310 -660 -310 -690 {lab=VCC}
N -310 -690 -320 -690 {lab=VCC}
N -1040 -600 -960 -600 {lab=DBIAS}
N -960 -660 -960 -600 {lab=DBIAS}
N -960 -600 -960 -540 {lab=DBIAS}
N -960 -660 -920 -660 {lab=DBIAS}
N -960 -540 -920 -540 {lab=DBIAS}
N -780 -720 -740 -720 {lab=S2K}
N -740 -720 -740 -660 {lab=S2K}
N -740 -660 -720 -660 {lab=S2K}
C {lab_pin.sym} -780 -720 0 0 {name=l1 sig_type=std_logic lab=S2K}
N -980 -420 -920 -420 {lab=S2K}
C {lab_pin.sym} -980 -420 0 0 {name=l2 sig_type=std_logic lab=S2K}
N -880 -630 -880 -600 {lab=S1B}
N -880 -600 -880 -570 {lab=S1B}
N -680 -630 -680 -600 {lab=S1B}
N -880 -600 -680 -600 {lab=S1B}
N -680 -600 -600 -600 {lab=S1B}
N -600 -600 -560 -600 {lab=S1B}
C {lab_wire.sym} -600 -600 0 0 {name=l3 sig_type=std_logic lab=S1B}
N -880 -510 -880 -480 {lab=NA}
N -880 -480 -880 -450 {lab=NA}
C {lab_wire.sym} -880 -480 0 0 {name=l5 sig_type=std_logic lab=NA}
N -880 -540 -870 -540 {lab=VSS}
N -870 -540 -870 -420 {lab=VSS}
N -880 -420 -870 -420 {lab=VSS}
N -870 -420 -870 -390 {lab=VSS}
N -870 -390 -880 -390 {lab=VSS}
N -880 -390 -880 -330 {lab=VSS}
N -560 -660 -560 -600 {lab=S1B}
N -560 -600 -560 -540 {lab=S1B}
N -560 -540 -560 -470 {lab=S1B}
N -560 -660 -540 -660 {lab=S1B}
N -560 -540 -540 -540 {lab=S1B}
N -560 -410 -560 -390 {lab=VSS}
C {lab_pin.sym} -560 -390 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -500 -630 -500 -600 {lab=S1}
N -500 -600 -500 -570 {lab=S1}
N -500 -600 -420 -600 {lab=S1}
N -420 -600 -380 -600 {lab=S1}
C {lab_wire.sym} -420 -600 0 0 {name=l6 sig_type=std_logic lab=S1}
N -500 -540 -490 -540 {lab=VSS}
N -490 -540 -490 -510 {lab=VSS}
N -490 -510 -500 -510 {lab=VSS}
N -500 -510 -500 -330 {lab=VSS}
N -380 -660 -380 -600 {lab=S1}
N -380 -600 -380 -540 {lab=S1}
N -380 -540 -380 -470 {lab=S1}
N -380 -660 -360 -660 {lab=S1}
N -380 -540 -360 -540 {lab=S1}
N -380 -410 -380 -390 {lab=VSS}
C {lab_pin.sym} -380 -390 0 0 {name=l7 sig_type=std_logic lab=VSS}
N -320 -630 -320 -600 {lab=S1K}
N -320 -600 -320 -570 {lab=S1K}
N -320 -600 -200 -600 {lab=S1K}
N -200 -600 -100 -600 {lab=S1K}
C {lab_pin.sym} -100 -600 0 1 {name=l8 sig_type=std_logic lab=S1K}
N -200 -540 -200 -480 {lab=VSS}
C {lab_pin.sym} -200 -480 0 1 {name=l9 sig_type=std_logic lab=VSS}
N -320 -540 -310 -540 {lab=VSS}
N -310 -540 -310 -510 {lab=VSS}
N -310 -510 -320 -510 {lab=VSS}
N -320 -510 -320 -330 {lab=VSS}
N -1040 -330 -880 -330 {lab=VSS}
N -880 -330 -500 -330 {lab=VSS}
N -500 -330 -320 -330 {lab=VSS}
C {lab_pin.sym} -1040 -330 0 0 {name=l10 sig_type=std_logic lab=VSS}
N -1040 -200 -880 -200 {lab=VCC}
N -880 -200 -680 -200 {lab=VCC}
N -680 -200 -500 -200 {lab=VCC}
N -500 -200 -320 -200 {lab=VCC}
C {lab_pin.sym} -1040 -200 0 0 {name=l11 sig_type=std_logic lab=VCC}
N -880 -200 -880 -130 {lab=VCC}
N -680 -200 -680 -130 {lab=VCC}
N -500 -200 -500 -130 {lab=VCC}
N -320 -200 -320 -130 {lab=VCC}
N -880 -100 -870 -100 {lab=VCC}
N -870 -100 -870 -130 {lab=VCC}
N -870 -130 -880 -130 {lab=VCC}
N -680 -100 -670 -100 {lab=VCC}
N -670 -100 -670 -130 {lab=VCC}
N -670 -130 -680 -130 {lab=VCC}
N -500 -100 -490 -100 {lab=VCC}
N -490 -100 -490 -130 {lab=VCC}
N -490 -130 -500 -130 {lab=VCC}
N -320 -100 -310 -100 {lab=VCC}
N -310 -100 -310 -130 {lab=VCC}
N -310 -130 -320 -130 {lab=VCC}
N -1040 -40 -960 -40 {lab=REP_ON}
N -960 -100 -960 -40 {lab=REP_ON}
N -960 -40 -960 20 {lab=REP_ON}
N -960 -100 -920 -100 {lab=REP_ON}
N -960 20 -920 20 {lab=REP_ON}
N -780 -160 -740 -160 {lab=S1K}
N -740 -160 -740 -100 {lab=S1K}
N -740 -100 -720 -100 {lab=S1K}
C {lab_pin.sym} -780 -160 0 0 {name=l12 sig_type=std_logic lab=S1K}
N -980 140 -920 140 {lab=S1K}
C {lab_pin.sym} -980 140 0 0 {name=l13 sig_type=std_logic lab=S1K}
N -880 -70 -880 -40 {lab=S2B}
N -880 -40 -880 -10 {lab=S2B}
N -680 -70 -680 -40 {lab=S2B}
N -880 -40 -680 -40 {lab=S2B}
N -680 -40 -600 -40 {lab=S2B}
N -600 -40 -560 -40 {lab=S2B}
C {lab_wire.sym} -600 -40 0 0 {name=l14 sig_type=std_logic lab=S2B}
N -880 50 -880 80 {lab=NB}
N -880 80 -880 110 {lab=NB}
C {lab_wire.sym} -880 80 0 0 {name=l15 sig_type=std_logic lab=NB}
N -880 20 -870 20 {lab=VSS}
N -870 20 -870 140 {lab=VSS}
N -880 140 -870 140 {lab=VSS}
N -870 140 -870 170 {lab=VSS}
N -870 170 -880 170 {lab=VSS}
N -880 170 -880 230 {lab=VSS}
N -560 -100 -560 -40 {lab=S2B}
N -560 -40 -560 20 {lab=S2B}
N -560 -100 -540 -100 {lab=S2B}
N -560 20 -540 20 {lab=S2B}
N -500 -70 -500 -40 {lab=S2}
N -500 -40 -500 -10 {lab=S2}
N -500 -40 -420 -40 {lab=S2}
N -420 -40 -380 -40 {lab=S2}
C {lab_wire.sym} -420 -40 0 0 {name=l16 sig_type=std_logic lab=S2}
N -500 20 -490 20 {lab=VSS}
N -490 20 -490 50 {lab=VSS}
N -490 50 -500 50 {lab=VSS}
N -500 50 -500 230 {lab=VSS}
N -380 -100 -380 -40 {lab=S2}
N -380 -40 -380 20 {lab=S2}
N -380 20 -380 80 {lab=S2}
N -380 -100 -360 -100 {lab=S2}
N -380 20 -360 20 {lab=S2}
N -380 140 -380 160 {lab=VSS}
C {lab_pin.sym} -380 160 0 0 {name=l17 sig_type=std_logic lab=VSS}
N -320 -70 -320 -40 {lab=S2K}
N -320 -40 -320 -10 {lab=S2K}
N -320 -40 -200 -40 {lab=S2K}
N -200 -40 -100 -40 {lab=S2K}
C {lab_pin.sym} -100 -40 0 1 {name=l18 sig_type=std_logic lab=S2K}
N -200 20 -200 80 {lab=VSS}
C {lab_pin.sym} -200 80 0 1 {name=l19 sig_type=std_logic lab=VSS}
N -320 20 -310 20 {lab=VSS}
N -310 20 -310 50 {lab=VSS}
N -310 50 -320 50 {lab=VSS}
N -320 50 -320 230 {lab=VSS}
N -1040 230 -880 230 {lab=VSS}
N -880 230 -500 230 {lab=VSS}
N -500 230 -320 230 {lab=VSS}
N -40 -440 0 -440 {lab=FO}
N 0 -440 120 -440 {lab=FO}
N 120 -440 340 -440 {lab=FO}
N 0 -380 0 -360 {lab=VSS}
C {lab_pin.sym} 0 -360 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 120 -440 120 -330 {lab=FO}
N 340 -440 340 -330 {lab=FO}
N 50 -300 80 -300 {lab=S1B}
C {lab_pin.sym} 50 -300 0 0 {name=l21 sig_type=std_logic lab=S1B}
N 120 -300 130 -300 {lab=VCC}
N 130 -300 130 -360 {lab=VCC}
N 130 -360 200 -360 {lab=VCC}
C {lab_pin.sym} 200 -360 0 1 {name=l22 sig_type=std_logic lab=VCC}
N 270 -300 300 -300 {lab=S1}
C {lab_pin.sym} 270 -300 0 0 {name=l23 sig_type=std_logic lab=S1}
N 340 -300 350 -300 {lab=VSS}
N 350 -300 350 -240 {lab=VSS}
N 350 -240 420 -240 {lab=VSS}
C {lab_pin.sym} 420 -240 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 120 -270 120 -180 {lab=TEST}
N 340 -270 340 -180 {lab=TEST}
N 120 -180 340 -180 {lab=TEST}
N 340 -180 540 -180 {lab=TEST}
N 540 -180 640 -180 {lab=TEST}
N 540 -120 540 -100 {lab=VSS}
C {lab_pin.sym} 540 -100 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 340 -180 340 -70 {lab=TEST}
N 260 -40 300 -40 {lab=S2}
C {lab_pin.sym} 260 -40 0 0 {name=l26 sig_type=std_logic lab=S2}
N 340 -40 350 -40 {lab=VSS}
N 350 -40 350 -110 {lab=VSS}
N 350 -110 420 -110 {lab=VSS}
C {lab_pin.sym} 420 -110 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 340 -10 340 60 {lab=IREP}
N 340 60 0 60 {lab=IREP}
N 0 60 -40 60 {lab=IREP}
N 0 120 0 140 {lab=VSS}
C {lab_pin.sym} 0 140 0 0 {name=l28 sig_type=std_logic lab=VSS}
