v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_dn: the VDD-level clock into the VREG domain: one inverter on VREG (inverting), a replica of a sensing inverter.} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1: 4u/0.13u, replica of a sensing inverter, so that cell 1 sees the same input edge as every other cell; its gate swings to VDD, above VREG, so it is fully off when IN is high} 60 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: 2u/1.5u, replica of a sensing inverter; overdriven by the VDD-level clock} 460 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
T {C1: cmim 2u x 2u, replica of the scell load plate} 860 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -280 0 1 {name=p2 lab=OUT}
C {iopin.sym} -200 -260 0 1 {name=p3 lab=VREG}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VSS}
