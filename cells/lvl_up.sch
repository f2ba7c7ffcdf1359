v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvl_up: the selected tap back to VDD level: an inverter on VREG (sharp edge, regulated threshold) then an inverter on VDD (non-inverting). A weak always-on pull-down holds the mux bus IN low while no tap is selected, so OUT never floats between searches.} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1: PMOS 2u/0.13u on VREG, short and strong (the path after the line has near-zero alpha, so it is kept short): sharpens the slow tap edge with a threshold tied to the regulated supply, so VDD does not move the crossing} 60 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: NMOS 1u/0.13u: half the PMOS for a mid-rail threshold} 460 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2: PMOS 4u/0.13u on VDD: drives the C-path mux leaf; its gate high is VREG, so it leaks only in subthreshold (Vsg <= 0.26 V)} 60 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=X}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2: NMOS 2u/0.13u: equal rise and fall into the mux leaf and 4x inverter} 460 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=X}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNK l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNK: NMOS 0.15u/4u, gate on VREG, always on: about 1 uA holds the mux bus low when no tap is selected (COUT defined between searches); against the tap buffer's hundreds of uA it moves the selected edge by well under a picosecond} 860 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=IN}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VREG}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -280 0 1 {name=p2 lab=OUT}
C {iopin.sym} -200 -260 0 1 {name=p3 lab=VREG}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -220 0 1 {name=p5 lab=VSS}
