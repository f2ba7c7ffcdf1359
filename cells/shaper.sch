v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper: a current-starved inverter biased from the reference DLL (VCTRL on the NMOS, VPB on the PMOS). It slows each mux output to a ramp of two tap spacings or more (1.25 ns, 10-90%), which the interpolator needs to sum two edges; its bias devices have the DLL cell's starving lengths on the same VCTRL and VPB, so the ramp current is a fixed multiple of the locked cell current and the ramp holds over process and temperature. TAP rising gives OUT falling (the measuring edge, through MNB).} -300 -400 0 0 0.2 0.2 {}
T {MPB 20u/0.5u on VPB: the DLL cell's starving PMOS length (0.5u); 2.5x the width it had against the interpolator's minimum inputs, for the rising ramp (TAP falling) into the 1.0u/0.22u input PMOS, well inside the half period} 60 -170 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPB l=0.5u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=VPB}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=np}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
T {MPS 2u/0.13u switch: carries the starved current with little drop} 60 -110 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=VDD}
T {MNS 1u/0.13u switch: carries the starved current with little drop} 60 -50 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l8 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=nn}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VSS}
T {MNB 9.5u/3u on VCTRL: the DLL cell's starving NMOS length (3u), 9.5u wide: the falling ramp (the measuring edge) about 1.9 ns (10-90%) into the 32 units' 1.0u/0.22u input PMOS and their wire at tt, above the two tap spacings (1.25 ns) the interpolator needs; 7u (2.7 ns) bowed the code by 1.2 LSB (quick bench); the pi bench prints it (ramp_ns)} 60 10 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MNB l=3u w=9.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l11 lab=VCTRL}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=VSS}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=VCTRL}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VPB}
C {opin.sym} -300 -240 0 1 {name=p4 lab=OUT}
C {iopin.sym} -300 -220 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 1 {name=p6 lab=VSS}
