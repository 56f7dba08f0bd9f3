v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: the npn13G2 Gilbert switching quad} -240 -360 0 0 0.4 0.4 {}
T {Four switches of two separate npn13G2 each. The kit draws area mismatch per instance, so a switch
is two instances, never Nx 2 or m 2. EP feeds CP through QA and CN through QB; EN feeds CP through QC
and CN through QD. The layout places them A1 B1 C1 D1 D2 C2 B2 A2, in common centroid.} -240 -320 0 0 0.2 0.2 {}
T {Each switch: 2 x Nx 1, 0.75 mA an instance when on (1.5 mA a pair),
near the device's peak fT; Nx 1 keeps Cbc and Ccs on CP and CN small} 100 -240 0 0 0.2 0.2 {}
C {iopin.sym} 160 200 1 0 {name=p1 lab=EP}
C {iopin.sym} 860 200 1 0 {name=p2 lab=EN}
C {ipin.sym} -240 0 0 0 {name=p3 lab=BP}
C {ipin.sym} -240 300 0 0 {name=p4 lab=BN}
C {opin.sym} 1160 -140 0 0 {name=p5 lab=CP}
C {opin.sym} 1160 -100 0 0 {name=p6 lab=CN}
C {iopin.sym} -240 360 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA[1..2]
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 320 0 0 1 {name=QB[1..2]
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QC[1..2]
model=npn13G2
spiceprefix=X
Nx=1}
C {sg13g2_pr/npn13G2.sym} 1020 0 0 1 {name=QD[1..2]
model=npn13G2
spiceprefix=X
Nx=1}
N -240 0 -20 0 {lab=BP}
C {lab_pin.sym} 1040 0 0 1 {name=l1 lab=BP}
N 340 0 680 0 {lab=BN}
N 510 0 510 300 {lab=BN}
N -240 300 510 300 {lab=BN}
N 20 -30 20 -140 {lab=CP}
N 720 -30 720 -140 {lab=CP}
N 20 -140 1160 -140 {lab=CP}
N 300 -30 300 -100 {lab=CN}
N 1000 -30 1000 -100 {lab=CN}
N 300 -100 1160 -100 {lab=CN}
N 20 30 20 80 {lab=EP}
N 300 30 300 80 {lab=EP}
N 20 80 300 80 {lab=EP}
N 160 80 160 200 {lab=EP}
N 720 30 720 80 {lab=EN}
N 1000 30 1000 80 {lab=EN}
N 720 80 1000 80 {lab=EN}
N 860 80 860 200 {lab=EN}
N 20 0 80 0 {lab=VSS}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=VSS}
N 300 0 240 0 {lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l3 lab=VSS}
N 720 0 780 0 {lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l4 lab=VSS}
N 1000 0 940 0 {lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l5 lab=VSS}
N -240 360 -180 360 {lab=VSS}
C {lab_pin.sym} -180 360 0 1 {name=l6 lab=VSS}
T {EP, EN from the if_gm collectors} 200 140 0 0 0.2 0.2 {}
T {CP, CN to the combiner} 960 -190 0 0 0.2 0.2 {}
