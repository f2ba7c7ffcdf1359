v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scell: one cell of the sensing line, two equal cmim-loaded inverters on VREG; OUT repeats IN one cell delay later. TAP is OUT inverted by a small buffer that drives the tap mux.} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.6u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1: PMOS 1.8u/0.6u: 4.5x the NMOS so that the rising and falling edges have equal delay} 60 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.6u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: NMOS 0.4u/0.6u: long channel (low threshold, near-mobility-limited current) for the delay's temperature exponent; narrow for low switched capacitance} 460 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=MID}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {C1: cmim 1.14u x 1.14u (about 2 fF, the smallest plate): linear, temperature-flat load; same plate in every cell} 860 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=MID}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2 l=0.6u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2: PMOS 1.8u/0.6u: 4.5x the NMOS so that the rising and falling edges have equal delay} 60 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=VREG}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=MID}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN2 l=0.6u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2: NMOS 0.4u/0.6u: long channel (low threshold, near-mobility-limited current) for the delay's temperature exponent; narrow for low switched capacitance} 460 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 270 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 380 300 0 0 {name=l16 lab=MID}
C {lab_pin.sym} 420 330 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
T {C2: cmim 1.14u x 1.14u (about 2 fF, the smallest plate): linear, temperature-flat load; same plate in every cell} 860 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 800 270 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 800 330 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPT l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPT: tap buffer PMOS 1.2u/0.13u: drives the mux bus, so the line's own node carries only this small gate, selected or not} 60 650 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=VREG}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=TAP}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNT: tap buffer NMOS 0.6u/0.13u, half the PMOS for equal edges} 460 650 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 570 0 1 {name=l25 lab=TAP}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 420 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l28 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -280 0 1 {name=p2 lab=OUT}
C {opin.sym} -200 -260 0 1 {name=p3 lab=TAP}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VREG}
C {iopin.sym} -200 -220 0 1 {name=p5 lab=VSS}
