v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scell: one cell of the sensing line, two equal cmim-loaded inverters on VREG, each with a long NMOS and a short, wide PMOS; OUT repeats IN one cell delay later (about 0.57 ns at 30 C, tt). Either edge through the cell has one slow NMOS pull-down, so both edges carry the same temperature law. TAP is OUT inverted by a short buffer that drives the tap mux.} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1: PMOS 8u/0.13u: short and wide. The long NMOS's falling edge alone bends upward in log-log (slope 0.94 from -20 to 30 C, 1.13 from 30 to 85 C at 4u), the PMOS's rising edge bends the other way; at 8u the cell bends about half as much as at 4u with its alpha kept: slopes 0.858/0.886 against 0.858/0.911 (tt, 8-cell chain on an ideal 1.0 V, schematic hand runs); 12u and 16u bend slightly less (0.025, 0.023) but lower alpha to 0.85, 1.5u and 2u bend more} 60 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: NMOS 2u/1.5u: long channel, whose mobility-limited pull-down sets the delay's temperature exponent (cell alpha about 0.88, ideal 1.0 V supply); 2u wide for about 0.56 ns a cell with the PMOS gate and cmim load} 460 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=MID}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
T {C1: cmim 2u x 2u (about 6 fF): linear load, a small share of the node next to the gates (a larger flat share lowers alpha); same plate in every cell} 860 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=MID}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2: PMOS 8u/0.13u: equal to MP1 (two equal inverters)} 60 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=VREG}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=MID}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN2 l=1.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2: NMOS 2u/1.5u: equal to MN1 (two equal inverters)} 460 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 270 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 380 300 0 0 {name=l16 lab=MID}
C {lab_pin.sym} 420 330 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C2 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
T {C2: cmim 2u x 2u, equal to C1} 860 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 800 270 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 800 330 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPT: tap buffer PMOS 2u/0.13u: short and strong, so the path after the line (near-zero alpha) stays short; drives the tap's switch and the mux bus; its gate is under a tenth of the line node's load, selected or not} 60 650 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=VREG}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=TAP}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VREG}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNT: tap buffer NMOS 1u/0.13u, half the PMOS for equal edges} 460 650 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 570 0 1 {name=l25 lab=TAP}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 420 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l28 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -280 0 1 {name=p2 lab=OUT}
C {opin.sym} -200 -260 0 1 {name=p3 lab=TAP}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VREG}
C {iopin.sym} -200 -220 0 1 {name=p5 lab=VSS}
