v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg: transmission gate, the unit switch of every tap multiplexer (tapmux, the core's 24:1 mux, the C path's mux leaf).
EN high and ENB low connect A and B.} -300 -300 0 0 0.2 0.2 {}
T {MN 0.6u: on-resistance of the pair near 1.2 kOhm; minimum length for least diffusion on the shared mux node} 60 50 0 0 0.15 0.15 {}
T {MP 1.2u: twice the NMOS for hole mobility, so rising and falling edges see equal resistance} 60 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=B}
C {lab_pin.sym} -20 60 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=l6 lab=B}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=VDD}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=A}
C {iopin.sym} -200 -180 0 1 {name=p2 lab=B}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 -120 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 -100 0 1 {name=p6 lab=VSS}
