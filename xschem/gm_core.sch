v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_core: the drawn signal core, IF transconductor, Gilbert quad and combiner capacitors in one layout (layout/gm_core.tcl)} -260 -240 0 0 0.4 0.4 {}
T {if_gm: 24 npn13G2 a side, each with its own rsil Re, common centroid; 3 mA sg13_lv tail; 100 ohm rppd termination
(each cell's sizes and their reasons are on its own sheet)} -120 -150 0 0 0.2 0.2 {}
T {quad: four switches of two npn13G2 each, common centroid} 300 -150 0 0 0.2 0.2 {}
T {c1: C_1 in two opposite halves, CA and CB to the
common-mode node CM} 700 -70 0 0 0.2 0.2 {}
T {EP, EN: if_gm collectors into the quad emitters} 110 -40 0 0 0.15 0.15 {}
T {CP, CN to the shunt L_S (ind_q10, outside the core); CM to the 0.55 nH 2xLO trap} 760 240 0 0 0.2 0.2 {}
C {ipin.sym} -260 0 0 0 {name=p1 lab=IFP}
C {ipin.sym} -260 20 0 0 {name=p2 lab=IFN}
C {ipin.sym} -260 40 0 0 {name=p8 lab=VBIF}
C {ipin.sym} -260 60 0 0 {name=p9 lab=VTAIL}
C {iopin.sym} -260 220 0 1 {name=p10 lab=VSS}
C {ipin.sym} 200 -80 0 0 {name=p3 lab=BP}
C {ipin.sym} 200 -60 0 0 {name=p4 lab=BN}
C {opin.sym} 1100 0 0 0 {name=p5 lab=CP}
C {opin.sym} 1100 20 0 0 {name=p6 lab=CN}
C {opin.sym} 1100 100 0 0 {name=p7 lab=CM}
C {if_gm.sym} 0 0 0 0 {name=xgm}
C {quad.sym} 400 0 0 0 {name=xquad}
C {c1.sym} 800 100 0 0 {name=xc1}
N -260 0 -100 0 {lab=IFP}
N -260 20 -100 20 {lab=IFN}
N -260 40 -100 40 {lab=VBIF}
N -260 60 -100 60 {lab=VTAIL}
N 100 0 200 0 {lab=EP}
N 200 0 300 0 {lab=EP}
N 100 20 180 20 {lab=EN}
N 180 20 300 20 {lab=EN}
C {lab_pin.sym} 200 0 0 0 {name=l1 sig_type=std_logic lab=EP}
C {lab_pin.sym} 180 20 0 0 {name=l2 sig_type=std_logic lab=EN}
N 200 -80 260 -80 {lab=BP}
N 260 -80 260 40 {lab=BP}
N 260 40 300 40 {lab=BP}
N 200 -60 240 -60 {lab=BN}
N 240 -60 240 60 {lab=BN}
N 240 60 300 60 {lab=BN}
N 500 0 600 0 {lab=CP}
N 600 0 1100 0 {lab=CP}
N 600 0 600 100 {lab=CP}
N 600 100 700 100 {lab=CP}
N 500 20 640 20 {lab=CN}
N 640 20 1100 20 {lab=CN}
N 640 20 640 120 {lab=CN}
N 640 120 700 120 {lab=CN}
N 900 100 1100 100 {lab=CM}
N -100 80 -140 80 {lab=VSS}
N -140 80 -140 220 {lab=VSS}
N -260 220 -140 220 {lab=VSS}
N -140 220 280 220 {lab=VSS}
N 300 80 280 80 {lab=VSS}
N 280 80 280 220 {lab=VSS}
