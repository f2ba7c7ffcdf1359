v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf: output buffer of both interpolators, with the 2-bit dither load on its middle node Y.
Each load is an NMOS gate on Y whose source and drain sit on a control line Lk: with Lk low the channel inverts while Y
is high and adds its gate capacitance to Y's falling edge (the edge that becomes OUT's rising edge); with Lk high it is
off and adds only its overlap. The D path parks both lines high (no dither); the C path drives them from DTHB0/DTHB1,
so the C edge comes 0, 1/4, 1/2 or 3/4 LSB later. Both paths carry the same gates. No node floats.} -260 -360 0 0 0.2 0.2 {}
T {inv1 P 1u, N 0.5u: a weak first stage, so a few fF on Y give picoseconds of delay} -260 -250 0 0 0.15 0.15 {}
T {inv2 P 2u, N 1u: drives a flop's clock and data pins in bbpd_m with a sharp edge} -260 -230 0 0 0.15 0.15 {}
T {MV0 1u x 0.3u and MV1 2u x 0.3u: about 5 and 10 fF of inverted gate, 1/4 and 1/2 LSB on Y (set by the dither bench)} -260 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MV0 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l10 lab=L0}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=L0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MV1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l20 lab=L1}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=L1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 620 -60 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l37 lab=VSS}
C {ipin.sym} -200 -420 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -400 0 0 {name=p2 lab=L0}
C {ipin.sym} -200 -380 0 0 {name=p3 lab=L1}
C {opin.sym} 100 -420 0 0 {name=p4 lab=OUT}
C {iopin.sym} 100 -400 0 0 {name=p5 lab=VDD}
C {iopin.sym} 100 -380 0 0 {name=p6 lab=VSS}
