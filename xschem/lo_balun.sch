v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_balun: the capacitors of the single-ended LO's balun, a third-order LC lattice onto lo_in's 100 ohm termination} -560 -350 0 0 0.4 0.4 {}
T {Each arm is a tee: low-pass (L1, C1, L3) to OUTP at -90 degrees, high-pass (C2, L2, C3) to OUTN at +90 degrees.
The inductors are the lumped ind_q10 in tabard_upmix_se, outside any drawn cell like L_S: L1 2.26 nH from LO to A1,
L3 1.01 nH from A1 to OUTP, L2 2.30 nH from B1 to LO_GND. Values fitted with ind_q10's loss at the three capacitance
corners: a two-element lattice moves 1 dB out of balance at +-10 % capacitance, these tees 0.2 dB (design notes).
LO_GND takes the LO's whole return current through C1 and L2; lo_in's taps stay on VSS, where in balance they carry none.} -560 -310 0 0 0.2 0.2 {}
T {L1 (2.26 nH) from LO,
L3 (1.01 nH) to OUTP} -430 -200 0 0 0.2 0.2 {}
T {0.39 pF (16.13 um square): low-pass shunt to LO_GND;
with L1 and L3 a -90 degree tee from 50 ohm into
the 50 ohm half of lo_in's termination} -230 -100 0 0 0.2 0.2 {}
T {0.38 pF (15.92 um square):
high-pass input arm} -460 150 0 0 0.2 0.2 {}
T {0.64 pF (20.67 um square):
high-pass output arm} -200 150 0 0 0.2 0.2 {}
T {L2 (2.30 nH) to LO_GND} -230 210 0 0 0.2 0.2 {}
T {10 fF: estimated wire load of each output to lo_in's pads, 5 fF of each tee's middle node, until the block is drawn} -560 290 0 0 0.2 0.2 {}
C {ipin.sym} -560 120 0 0 {name=p1 lab=LO}
C {iopin.sym} 100 0 0 0 {name=p2 lab=LO_GND}
C {iopin.sym} -480 -120 0 1 {name=p3 lab=A1}
C {iopin.sym} -250 240 1 0 {name=p4 lab=B1}
C {iopin.sym} 100 -120 0 0 {name=p5 lab=OUTP}
C {opin.sym} 100 120 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 100 260 0 0 {name=p7 lab=VSS}
N -480 -120 -320 -120 {lab=A1}
N -320 -120 -250 -120 {lab=A1}
C {sg13g2_pr/cap_cmim.sym} -250 -60 0 0 {name=C1 model=cap_cmim w=16.13e-6 l=16.13e-6 m=1 spiceprefix=X}
N -250 -120 -250 -90 {lab=A1}
N -250 -30 -250 0 {lab=LO_GND}
N -250 0 100 0 {lab=LO_GND}
N 0 -120 100 -120 {lab=OUTP}
N -560 120 -430 120 {lab=LO}
C {sg13g2_pr/cap_cmim.sym} -400 120 3 0 {name=C2 model=cap_cmim w=15.92e-6 l=15.92e-6 m=1 spiceprefix=X}
N -370 120 -320 120 {lab=B1}
N -320 120 -250 120 {lab=B1}
N -250 120 -190 120 {lab=B1}
N -250 120 -250 240 {lab=B1}
C {sg13g2_pr/cap_cmim.sym} -160 120 3 0 {name=C3 model=cap_cmim w=20.67e-6 l=20.67e-6 m=1 spiceprefix=X}
N -130 120 0 120 {lab=OUTN}
N 0 120 100 120 {lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 0 -90 0 0 {name=CW_OUTP model=cparasitic C=10f spiceprefix=X}
N 0 -60 0 -40 {lab=VSS}
C {lab_pin.sym} 0 -40 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 150 0 0 {name=CW_OUTN model=cparasitic C=10f spiceprefix=X}
N 0 180 0 200 {lab=VSS}
C {lab_pin.sym} 0 200 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -320 -60 0 0 {name=CW_A1 model=cparasitic C=5f spiceprefix=X}
N -320 -120 -320 -90 {lab=A1}
N -320 -30 -320 -10 {lab=VSS}
C {lab_pin.sym} -320 -10 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -320 150 0 0 {name=CW_B1 model=cparasitic C=5f spiceprefix=X}
N -320 180 -320 200 {lab=VSS}
C {lab_pin.sym} -320 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 100 260 60 260 {lab=VSS}
C {lab_pin.sym} 60 260 0 0 {name=l5 sig_type=std_logic lab=VSS}
