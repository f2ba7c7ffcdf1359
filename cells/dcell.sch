v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcell: one non-inverting delay cell of the reference DLL: a current-starved inverter (NMOS starved by VCTRL, PMOS by VPB), a chain inverter and a tap buffer.} -400 -400 0 0 0.25 0.25 {}
T {Rising OUT: MID falls through MNS, so the rising-tap delay depends on VCTRL alone; falling OUT through MPS (VPB).} -400 -360 0 0 0.18 0.18 {}
T {OUT feeds the next cell; TAP is OUT through a two-inverter buffer, so a selected tap (mux node on) does not slow the line.} -400 -330 0 0 0.18 0.18 {}
T {MPS starving PMOS at the rail: sets the falling-tap current, mirrored from the cp bias branch at 4/3 of the NMOS current so falling edges keep pace with rising ones (win and the T/2 limit of bbpd_r read falling edges)} 60 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPS l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l1 lab=np}
C {lab_pin.sym} -20 -240 0 0 {name=l2 lab=VPB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=VDD}
T {MPW switch beside MID: twice MNW for hole mobility; minimum length so it never limits the starved current} 60 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPW l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=np}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=VDD}
T {MNW switch beside MID: minimum length, its drop stays under the starving device's saturation voltage} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNW l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=nn}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {MNS starving NMOS at the rail: sets the rising-tap delay. 4u/3u: twice the first cut's width, to drive the larger chain inverter at the same VCTRL, which halves its threshold-mismatch share in area (1.08% of the cell delay at 2u/3u, fixed-seed draws, R19); its channel charge, shared with MID at each edge, bounds its area: at 4u/6u the delay flattened to 4.3-5.6 ns over VCTRL 1.2-0.52 V (tt)} 60 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNS l=3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=nn}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=VCTRL}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=VSS}
T {MPI chain inverter: restores a sharp edge for the next cell; its threshold mismatch against the slow MID ramp was 1.03% of the cell delay at 2u/0.2u with MNI 1u/0.2u (R19): 3u/0.4u triples the area, and the added MID load is taken by VCTRL} 460 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPI l=0.4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 380 -60 0 0 {name=l18 lab=MID}
C {lab_pin.sym} 420 -90 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l20 lab=VDD}
T {MNI chain inverter: half the PMOS width, threshold near VDD/2; loaded only by the next cell and the tap buffer, never by the mux} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNI l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=MID}
C {lab_pin.sym} 420 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=VSS}
T {MPB1 tap buffer, first stage: L 0.26u and twice the minimum width: at 1u/0.13u with 0.5u/0.13u the buffer's mismatch was 1.50% of the tap spacing, the largest share (R19); 2u/0.26u with 1u/0.26u and the wider output stage: 0.84%} 860 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPB1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=TB}
C {lab_pin.sym} 780 -60 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 820 -90 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l28 lab=VDD}
T {MNB1 tap buffer, first stage} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MNB1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l29 lab=TB}
C {lab_pin.sym} 780 60 0 0 {name=l30 lab=OUT}
C {lab_pin.sym} 820 90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l32 lab=VSS}
T {MPB2 tap buffer, output: drives a tapmux switch with its nine-way node, and for TAP0, TAP9, TAP16 a flop-path gate, without slowing the chain; L 0.2u for matching} 1260 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MPB2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=TAP}
C {lab_pin.sym} 1180 -60 0 0 {name=l34 lab=TB}
C {lab_pin.sym} 1220 -90 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 -60 0 1 {name=l36 lab=VDD}
T {MNB2 tap buffer, output: half the PMOS width} 1260 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNB2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l37 lab=TAP}
C {lab_pin.sym} 1180 60 0 0 {name=l38 lab=TB}
C {lab_pin.sym} 1220 90 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 60 0 1 {name=l40 lab=VSS}
C {ipin.sym} -380 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -380 -180 0 1 {name=p2 lab=OUT}
C {opin.sym} -380 -160 0 1 {name=p3 lab=TAP}
C {ipin.sym} -380 -140 0 0 {name=p4 lab=VCTRL}
C {ipin.sym} -380 -120 0 0 {name=p5 lab=VPB}
C {iopin.sym} -380 -100 0 1 {name=p6 lab=VDD}
C {iopin.sym} -380 -80 0 1 {name=p7 lab=VSS}
