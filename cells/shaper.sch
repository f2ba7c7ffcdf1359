v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper: current-starved inverter biased from the reference DLL (VCTRL on the NMOS, VPB on the PMOS), so its
output ramp scales with the locked cell current and stays flat in temperature. It slows each mux output to a ramp of
two tap spacings (1.25 ns) or more, which the interpolator needs to sum two edges linearly.} -260 -340 0 0 0.2 0.2 {}
T {bias P 6u/2u and N 4u/6.4u: the same devices as the DLL cell's starving pair, so the ramp current equals the
locked cell current (about 60 uA at tt): 32 unit inputs (about 75 fF) then ramp in 1.3-2 ns, over two tap spacings} -260 -250 0 0 0.15 0.15 {}
T {switch P 2u, N 1u at minimum length: they carry the starved current with little drop} -260 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPB l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MNB l=6.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=VPB}
C {lab_pin.sym} -20 -90 0 0 {name=l4 lab=IN}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} -20 -30 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -20 30 0 0 {name=l9 lab=VCTRL}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l11 lab=VSS}
C {ipin.sym} -200 -420 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -400 0 0 {name=p2 lab=VCTRL}
C {ipin.sym} -200 -380 0 0 {name=p3 lab=VPB}
C {opin.sym} 100 -420 0 0 {name=p4 lab=OUT}
C {iopin.sym} 100 -400 0 0 {name=p5 lab=VDD}
C {iopin.sym} 100 -380 0 0 {name=p6 lab=VSS}
