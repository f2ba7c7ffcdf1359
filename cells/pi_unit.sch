v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi_unit: the weight-1 segment of the phase interpolator (XU7, XU8 of pi), two tri-state inverters on one output OUT (the summing node X). W = 0 enables the EV side (even-tap ramp), W = 1 the OD side (odd-tap ramp); exactly one drives OUT. Input devices at the rails, enable devices next to OUT, so a disabled side's toggling input is shielded from OUT. pi_unit2 and pi_unit4 are these devices at m = 2 and m = 4.} -300 -400 0 0 0.2 0.2 {}
T {MPE, MPO 1.0u/0.22u input PMOS: they switch the measuring edge (ramp falling, OUT rising), so their threshold spread against the ramp's slope is each unit's timing error; at 0.15u/0.13u it gave about 0.1 LSB a unit and 0.35 LSB a weight-4 segment (quick bench, tt, fitted per segment). 1.0u x 0.22u is 11x the area; the length sets the code's bow (0.13u: mid codes 2.4 LSB early; 0.25u: late; 0.22u: the least, quick bench). The input NMOS stays minimum: it carries no measuring edge, and a wide one bowed the code by 2 LSB.} 60 -170 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPE l=0.22u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=EV}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=ne1}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
T {MPEW, MPOW 0.6u/1.25u PMOS enables: long, so each enabled unit acts as a current source and the summing node slews over more than one tap spacing. The length balances two bends of the code: shorter, the late side's NMOS contention makes mid codes late (1.2u: +0.47 LSB); longer, the unit current's fall as the node rises shortens the early steps (1.5u: -0.38 LSB); 1.25u leaves under 0.2 LSB (scratch sweep, tt)} 60 -110 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -90 0 0 {name=MPEW l=1.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l5 lab=W}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=VDD}
T {MNEW, MNOW 0.3u/1.25u NMOS enables: long, as the PMOS enables, half their width for electron mobility} 60 -50 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MNEW l=1.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l8 lab=WB}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=ne2}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VSS}
T {MNE, MNO 0.15u/0.13u input NMOS: minimum: they switch only the other edge; at 0.6u/0.25u the code bowed by 2 LSB (quick bench, tt)} 60 10 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l11 lab=EV}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=VSS}
T {MPO: as MPE, on the OD side} 660 -170 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPO l=0.22u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l15 lab=OD}
C {lab_pin.sym} 620 -120 0 1 {name=l16 lab=no1}
C {lab_pin.sym} 620 -150 0 1 {name=l17 lab=VDD}
T {MPOW: as MPEW, enabled by W = 1} 660 -110 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -90 0 0 {name=MPOW l=1.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -90 0 0 {name=l18 lab=WB}
C {lab_pin.sym} 620 -60 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 620 -90 0 1 {name=l20 lab=VDD}
T {MNOW: as MNEW, enabled by W = 1} 660 -50 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -30 0 0 {name=MNOW l=1.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l21 lab=W}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=no2}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=VSS}
T {MNO: as MNE, on the OD side} 660 10 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 30 0 0 {name=MNO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l24 lab=OD}
C {lab_pin.sym} 620 60 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l26 lab=VSS}
T {CX 3.0u x 3.0u cap_cmim (about 13.5 fF a unit, 432 fF on the summing node): with the enable current it sets the node's slew; 3.0u against 2.5u halves the S-shaped part of the INL for about 15% more power} 1260 -80 0 0 0.13 0.13 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -60 0 0 {name=CX model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -90 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1200 -30 0 1 {name=l28 lab=VSS}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=EV}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=OD}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=W}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=WB}
C {opin.sym} -300 -220 0 1 {name=p5 lab=OUT}
C {iopin.sym} -300 -200 0 1 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 1 {name=p7 lab=VSS}
