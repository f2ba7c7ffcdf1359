v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_unit: one of the 32 units of the phase interpolator: two tri-state inverters on one output.
W = 0 enables the EV side (even-tap edge), W = 1 the OD side (odd-tap edge); exactly one drives OUT.
Input devices outside, enable devices next to OUT, so a disabled side's toggling input is shielded from OUT.} -260 -340 0 0 0.2 0.2 {}
T {input P 0.6u, N 0.3u: 32 units load each shaper with about 40 fF, which keeps its 1.25 ns edge at 40 uA} -260 -260 0 0 0.15 0.15 {}
T {enable P 0.6u/1.5u, N 0.3u/1.5u: long, so each enabled unit acts as a current source once its input has switched;
with CX the summing node then slews over more than one tap spacing and the two edges add linearly (INL 0.3 LSB at
4-code steps against 5 LSB with minimum-length enables, scratch sweep at tt)} -260 -240 0 0 0.15 0.15 {}
T {CX 2.5u x 2.5u cap_cmim (9.4 fF a unit, 300 fF on the summing node): sets the node's slew with the enable current} -260 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MPEW l=1.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MNEW l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l3 lab=EV}
C {lab_pin.sym} -20 -90 0 0 {name=l4 lab=W}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} -20 -30 0 0 {name=l7 lab=WB}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -20 30 0 0 {name=l9 lab=EV}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MPO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -90 0 0 {name=MPOW l=1.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -30 0 0 {name=MNOW l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 30 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 220 -150 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l23 lab=OD}
C {lab_pin.sym} 180 -90 0 0 {name=l24 lab=WB}
C {lab_pin.sym} 220 -90 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 180 -30 0 0 {name=l27 lab=W}
C {lab_pin.sym} 220 -30 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 180 30 0 0 {name=l29 lab=OD}
C {lab_pin.sym} 220 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -30 0 0 {name=CX model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -60 0 1 {name=l40 lab=OUT}
C {lab_pin.sym} 400 0 0 1 {name=l41 lab=VSS}
C {ipin.sym} -200 -420 0 0 {name=p1 lab=EV}
C {ipin.sym} -200 -400 0 0 {name=p2 lab=OD}
C {ipin.sym} -200 -380 0 0 {name=p3 lab=W}
C {ipin.sym} -200 -360 0 0 {name=p4 lab=WB}
C {opin.sym} 100 -420 0 0 {name=p5 lab=OUT}
C {iopin.sym} 100 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} 100 -380 0 0 {name=p7 lab=VSS}
