v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf: output buffer of both interpolators (two inverters, non-inverting) with the 2-bit dither load on its output OUT. Each load is an NMOS gate on OUT whose source and drain sit on a control line Lk: with Lk low the channel inverts as OUT rises and adds its gate capacitance to OUT's rising edge (the measuring edge); with Lk high it stays off and adds only its overlap. The D path parks both lines high (no dither); the C path drives them from DTHB0/DTHB1, so its edge comes 0, 1/4, 1/2 or 3/4 LSB later. Both paths carry the same gates.} -300 -400 0 0 0.2 0.2 {}
T {MP1 1u/0.13u, MN1 0.5u: a small first stage, a light load on the interpolator's summing node} 60 -80 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
T {MN1: see MP1} 60 -20 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
T {MP2 2u/0.13u, MN2 1u: drive bbpd_m's input gates and the dither loads with a sharp edge, whose current is nearly independent of the summing node's slope, so the dither steps are too} 460 -80 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 420 -60 0 1 {name=l11 lab=VDD}
T {MN2: see MP2} 460 -20 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=Y}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=VSS}
T {MV0 2u/0.3u: inverted gate on OUT with L0 low, 1/4 LSB (4.9 ps) on OUT's rising edge at tt (dither bench)} 860 -20 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MV0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=L0}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=OUT}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=L0}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=VSS}
T {MV1 5.4u/0.3u: same length as MV0, so the two track; the step grows more slowly than the width (OUT slows as its load grows), so 1/2 LSB (twice MV0's step) takes 5.4u (dither bench)} 1260 -20 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MV1 l=0.3u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=L1}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=OUT}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=L1}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=VSS}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=L0}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=L1}
C {opin.sym} -300 -240 0 1 {name=p4 lab=OUT}
C {iopin.sym} -300 -220 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 1 {name=p6 lab=VSS}
