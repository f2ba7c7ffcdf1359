v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_dn: the VDD-level clock into the VREG domain, two inverters on VREG (non-inverting); the second replicates a sensing inverter.} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1: PMOS 0.6u/0.13u: gate swings to VDD above VREG, so it is fully off when IN is high; fast edge into the replica} 60 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: NMOS 0.3u/0.13u: small load on the clock input; overdriven by the VDD-level edge} 460 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.6u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2: replica of the scell inverter, so that cell 1 sees the same input edge as every other cell} 860 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VREG}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=X}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2 l=0.6u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2: replica of the scell inverter} 60 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {C2: replica of the scell load plate} 460 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 400 270 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 400 330 0 1 {name=l18 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -280 0 1 {name=p2 lab=OUT}
C {iopin.sym} -200 -260 0 1 {name=p3 lab=VREG}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VSS}
