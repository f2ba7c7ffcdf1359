v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vreg: one folded-cascode gain stage (NMOS pair on VREF and FB; PMOS fold sources and cascodes from VDD; cascoded NMOS mirror) driving a PMOS pass device whose gate node is tied to VDD by RZ-CC; VREG follows VREF. FB is the feedback input (tied to VREG by the level above; a bench breaks the loop there).} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RB w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {RB: rhigh 0.5u x 60u (about 160 kOhm): the bias current, about 4.5 uA from VDD} 60 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB: bias diode 1u/2u; long for matching with the mirrors below} 460 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=VBN}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=SB}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MEB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MEB: EN switch under every NMOS bias source (one node, so the mirrors stay matched): no current while EN is low} 860 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=SB}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MT: tail 6u/2u: six times the bias, about 27 uA: sets the input pair's gm, and with it the gain at the gate above the lead-lag zero} 1260 50 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=VBN}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=SB}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: input pair 6u/0.5u, feedback side: near weak inversion for the most gm from the tail; its fold feeds the mirror diode} 60 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=FA}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=FB}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2: input pair 6u/0.5u, reference side; gate current-free, as VREF allows} 460 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=FX}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=VREF}
C {lab_pin.sym} 420 330 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 420 300 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MBN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBN1: copies the bias into the PMOS source diode} 860 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 270 0 1 {name=l23 lab=VBP}
C {lab_pin.sym} 780 300 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 820 330 0 1 {name=l25 lab=SB}
C {lab_pin.sym} 820 300 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MBP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MBP: PMOS diode 2u/1u: gate bias of the fold sources, referenced to VDD} 1260 350 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 1220 330 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 1220 300 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBN2: copies the bias into the cascode-bias diode} 60 650 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=VBC}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=SB}
C {lab_pin.sym} 20 600 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MBC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MBC: PMOS diode 1u/2u, a quarter of MBP's W/L: cascode gate set so the fold sources keep about 0.25 V, referenced to VDD} 460 650 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 570 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l36 lab=VBC}
C {lab_pin.sym} 420 630 0 1 {name=l37 lab=VBC}
C {lab_pin.sym} 420 600 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPA l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA: fold source 12u/1u: six times MBP, about 27 uA} 860 650 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 570 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 820 630 0 1 {name=l41 lab=FA}
C {lab_pin.sym} 820 600 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPX l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPX: fold source 12u/1u, output side} 1260 650 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 570 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l44 lab=VBP}
C {lab_pin.sym} 1220 630 0 1 {name=l45 lab=FX}
C {lab_pin.sym} 1220 600 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MCX l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MCX: PMOS cascode 2u/0.5u, output side: raises the gain stage's output resistance} 60 950 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 870 0 1 {name=l47 lab=FX}
C {lab_pin.sym} -20 900 0 0 {name=l48 lab=VBC}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=X}
C {lab_pin.sym} 20 900 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MCA l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MCA: PMOS cascode 2u/0.5u of the folded stage, diode side} 460 950 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 870 0 1 {name=l51 lab=FA}
C {lab_pin.sym} 380 900 0 0 {name=l52 lab=VBC}
C {lab_pin.sym} 420 930 0 1 {name=l53 lab=YC}
C {lab_pin.sym} 420 900 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNCA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCA: NMOS cascode 2u/2u, diode side (low-voltage cascode mirror)} 860 950 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 870 0 1 {name=l55 lab=YC}
C {lab_pin.sym} 780 900 0 0 {name=l56 lab=VBNC}
C {lab_pin.sym} 820 930 0 1 {name=l57 lab=Y}
C {lab_pin.sym} 820 900 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNA l=1.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA: NMOS mirror 1u/1.5u, about 9 uA; gate on the cascode's drain; small, so its pole (inside the signal path) stays high and settles fast} 1260 950 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 870 0 1 {name=l59 lab=Y}
C {lab_pin.sym} 1180 900 0 0 {name=l60 lab=YC}
C {lab_pin.sym} 1220 930 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNCX l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCX: NMOS cascode 2u/2u, output side: X no longer loads on one device's ro, so X can follow VDD without an input error} 60 1250 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 1170 0 1 {name=l63 lab=X}
C {lab_pin.sym} -20 1200 0 0 {name=l64 lab=VBNC}
C {lab_pin.sym} 20 1230 0 1 {name=l65 lab=XS}
C {lab_pin.sym} 20 1200 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNX l=1.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNX: NMOS mirror output 1u/1.5u, under the output cascode} 460 1250 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 1170 0 1 {name=l67 lab=XS}
C {lab_pin.sym} 380 1200 0 0 {name=l68 lab=YC}
C {lab_pin.sym} 420 1230 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MBP3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MBP3: half of MBP's current into the NMOS cascode-bias diode} 860 1250 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 1170 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l72 lab=VBP}
C {lab_pin.sym} 820 1230 0 1 {name=l73 lab=VBNC}
C {lab_pin.sym} 820 1200 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MBNC l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MBNC: NMOS diode 0.3u/6u: cascode gate about 0.15 V above the mirror's gate} 1260 1250 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l75 lab=VBNC}
C {lab_pin.sym} 1180 1200 0 0 {name=l76 lab=VBNC}
C {lab_pin.sym} 1220 1230 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPASS l=0.13u w=52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPASS: pass 52u/0.13u: carries the long-NMOS line's 175-185 uA and stays saturated at 220 uA with 140 mV headroom (VDD 1.14 V, ss, -20 C: loop gain 50 dB there)} 60 1550 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 1470 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l80 lab=X}
C {lab_pin.sym} 20 1530 0 1 {name=l81 lab=VREG}
C {lab_pin.sym} 20 1500 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MEN: pulls the pass gate to VDD while EN is low (regulator off)} 460 1550 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 1470 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=l84 lab=EN}
C {lab_pin.sym} 420 1530 0 1 {name=l85 lab=X}
C {lab_pin.sym} 420 1500 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RZ w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RZ: rppd 0.5u x 60u (31 kOhm): lead-lag zero near 2 MHz; above it the gate node is this resistance, so the output capacitance is the dominant pole at crossover. A supply step reaches the gate late by RZ times the gate's capacitance to nets that do not follow VDD, so RZ is no larger than stability asks} 860 1550 0 0 0.12 0.12 {}
C {lab_pin.sym} 800 1470 0 1 {name=l87 lab=X}
C {lab_pin.sym} 800 1530 0 1 {name=l88 lab=Z}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CC model=cap_cmim w=42e-6 l=42e-6 m=1 spiceprefix=X}
T {CC: cmim 42u x 42u (2.65 pF) to VDD: with RZ the lead-lag; the gate follows VDD steps through it. Larger, it slows the gate's swing at start-up} 1260 1550 0 0 0.12 0.12 {}
C {lab_pin.sym} 1200 1470 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1200 1530 0 1 {name=l90 lab=Z}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=COUT model=cap_cmim w=50e-6 l=50e-6 m=4 spiceprefix=X}
T {COUT: cmim 4 x 50u x 50u (15 pF, 0.01 mm2; the kit's deck takes at most 5625 um2 a device): output capacitor with MCAP; holds VREG through each line edge} 60 1850 0 0 0.12 0.12 {}
C {lab_pin.sym} 0 1770 0 1 {name=l91 lab=VREG}
C {lab_pin.sym} 0 1830 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MCAP l=4.6u w=48u ng=1 m=42 model=sg13_lv_nmos spiceprefix=X}
T {MCAP: NMOS gate capacitance, 42 fingers of 48u/4.6u (about 115 pF; 21 two-finger devices, few so that a run evaluates few) under the cmim row, eight times as dense as cmim: with COUT the output capacitance. A VDD step charges VREG through the pass device's output conductance and the gate's lag before the loop (crossover near 12 MHz) answers; this capacitance slows that charge} 860 1850 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 1770 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 780 1800 0 0 {name=l96 lab=VREG}
C {lab_pin.sym} 820 1830 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 1800 0 0 {name=RL w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {RL: rhigh 0.5u x 8u (about 22 kOhm): 45 uA minimum load; keeps the pass device's gm (and the loop's crossover) above the lead-lag zero when the line is idle, against the large output capacitance} 460 1850 0 0 0.12 0.12 {}
C {lab_pin.sym} 400 1770 0 1 {name=l93 lab=VREG}
C {lab_pin.sym} 400 1830 0 1 {name=l94 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=VREF}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=FB}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=EN}
C {opin.sym} -200 -240 0 1 {name=p4 lab=VREG}
C {iopin.sym} -200 -220 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 -200 0 1 {name=p6 lab=VSS}
