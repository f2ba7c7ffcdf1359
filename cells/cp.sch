v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: the reference DLL's charge pump (FAST, COARSE, FINE), VPB bias mirror, reset switch and cmim loop filter.} -400 -400 0 0 0.25 0.25 {}
T {FAST and COARSE sink VCTRL (more delay) through diodes on VCTRL itself, so their current follows the cells' current.} -400 -360 0 0 0.18 0.18 {}
T {FINE: bbpd_r high sinks (more delay), low sources (less delay), always one of the two.} -400 -330 0 0 0.18 0.18 {}
T {MBN bias: half a cell's MNS (2u/3u against 4u/3u), so the branch carries half the cell current} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBN l=3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VPB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCTRL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MBP diode: 3/8 of a cell's MPS, so each MPS carries 4/3 of the cell's NMOS current (rising and falling delays within 5% at tt)} 60 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MBP l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=VPB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=VPB}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vdp}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDD}
T {Reset (R14): while RST is high, MRD (a diode of the cells' MNS length, 6 of their width) takes the current of RR from VDD, so VCTRL sits one diode drop at a set current above VSS: the cells' current is then RR's current / 12 at every corner, the start delay about 6 ns (below 8 ns at ss on the steep part of the curve), reached in under 3 cycles from VCTRL = 0 or VDD} 460 -400 0 0 0.15 0.15 {}
T {MRIP, MRIN: RST inverted for the PMOS switch} 460 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MRIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=rb}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MRIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l93 lab=rb}
C {lab_pin.sym} 380 -200 0 0 {name=l94 lab=RST}
C {lab_pin.sym} 420 -170 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l96 lab=VSS}
T {MRP switch from VDD: wide, so its drop is small against RR's} 660 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MRP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l98 lab=rb}
C {lab_pin.sym} 620 -270 0 1 {name=l99 lab=rr}
C {lab_pin.sym} 620 -300 0 1 {name=l100 lab=VDD}
T {RR: 1.2 kOhm rppd, sets the reset current (about 0.4 mA, during reset only) and, with the filter, a 10 ns settling} 660 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RR w=2e-6 l=9.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 1 {name=l101 lab=rr}
C {lab_pin.sym} 600 -170 0 1 {name=l102 lab=VCTRL}
T {MRD reset diode: the cells' channel length, so its Vt follows theirs} 660 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MRD l=3u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l103 lab=VCTRL}
C {lab_pin.sym} 580 -80 0 0 {name=l104 lab=VCTRL}
C {lab_pin.sym} 620 -50 0 1 {name=l105 lab=rd}
C {lab_pin.sym} 620 -80 0 1 {name=l106 lab=VSS}
T {MRN switch: connects the reset diode only while RST is high} 660 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MRN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l107 lab=rd}
C {lab_pin.sym} 580 40 0 0 {name=l108 lab=RST}
C {lab_pin.sym} 620 70 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 620 40 0 1 {name=l110 lab=VSS}
T {MFD FAST sink: a diode on VCTRL with the cells' channel length, so its current follows theirs; 1.6u (1.3u before) for about 100 ps a cycle at the hot corners' start (81 ps at tt 85 C), at most about 575 ps near win (ff -20 C), which FAST's overshoot past win still leaves below T} 860 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MFD l=3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l13 lab=VCTRL}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=VCTRL}
C {lab_pin.sym} 820 -170 0 1 {name=l15 lab=f1}
C {lab_pin.sym} 820 -200 0 1 {name=l16 lab=VSS}
T {MF1 switch: on after the reset count} 860 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=MF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 1 {name=l17 lab=f1}
C {lab_pin.sym} 780 -80 0 0 {name=l18 lab=DONE}
C {lab_pin.sym} 820 -50 0 1 {name=l19 lab=f2}
C {lab_pin.sym} 820 -80 0 1 {name=l20 lab=VSS}
T {MF2 switch: FEN = !(C | win) from rdll, so FAST stops at the very TAP0 edge whose sample of TAP9 reads win = 1 (overshoot one step, not two)} 860 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l21 lab=f2}
C {lab_pin.sym} 780 40 0 0 {name=l22 lab=FEN}
C {lab_pin.sym} 820 70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 40 0 1 {name=l24 lab=VSS}
T {MCD COARSE sink: diode on VCTRL, 1/40 of FAST; sized so ss at 85 C still locks within 1.2 us} 1260 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MCD l=6.6u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l25 lab=VCTRL}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=VCTRL}
C {lab_pin.sym} 1220 -170 0 1 {name=l27 lab=c1}
C {lab_pin.sym} 1220 -200 0 1 {name=l28 lab=VSS}
T {MC1 switch: on from COARSE} 1260 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l29 lab=c1}
C {lab_pin.sym} 1180 -80 0 0 {name=l30 lab=C}
C {lab_pin.sym} 1220 -50 0 1 {name=l31 lab=c2}
C {lab_pin.sym} 1220 -80 0 1 {name=l32 lab=VSS}
T {MC2 switch: off in FINE} 1260 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l33 lab=c2}
C {lab_pin.sym} 1180 40 0 0 {name=l34 lab=FN}
C {lab_pin.sym} 1220 70 0 1 {name=l35 lab=c3}
C {lab_pin.sym} 1220 40 0 1 {name=l36 lab=VSS}
T {MC3 switch: stops COARSE at the very edge the early detector BE reads 0 (TAP16 two gates late, so D > T - about 80 ps), a cycle before the gear flop does: the one or two COARSE steps that pass the crossing before the pump stops then end near T, not 85-100 ps past it} 1260 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l37 lab=c3}
C {lab_pin.sym} 1180 160 0 0 {name=l38 lab=BE}
C {lab_pin.sym} 1220 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 160 0 1 {name=l40 lab=VSS}
T {MFR FINE reference: narrow and long on VPB, a few hundred times below the cell current; L 23u for 3-4.5 ps a cycle at TAP16 with the 4u MNS's mirror} 1660 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MFR l=23u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l41 lab=vnf}
C {lab_pin.sym} 1580 -200 0 0 {name=l42 lab=VPB}
C {lab_pin.sym} 1620 -230 0 1 {name=l43 lab=vdp}
C {lab_pin.sym} 1620 -200 0 1 {name=l44 lab=VDD}
T {MFN diode: takes the FINE reference for the sink mirror} 1660 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -80 0 0 {name=MFN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 1 {name=l45 lab=vnf}
C {lab_pin.sym} 1580 -80 0 0 {name=l46 lab=vnf}
C {lab_pin.sym} 1620 -50 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 -80 0 1 {name=l48 lab=VSS}
T {MDN FINE sink: 0.8 of MFN, which offsets the drain-voltage difference, so FINE steps up and down are equal; always on, its current steered, so vnf is never kicked} 2060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=MDN l=4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l49 lab=x}
C {lab_pin.sym} 1980 160 0 0 {name=l50 lab=vnf}
C {lab_pin.sym} 2020 190 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2020 160 0 1 {name=l52 lab=VSS}
T {MD1 switch: on in FINE} 2060 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l53 lab=VCTRL}
C {lab_pin.sym} 1980 -200 0 0 {name=l54 lab=F}
C {lab_pin.sym} 2020 -170 0 1 {name=l55 lab=d1}
C {lab_pin.sym} 2020 -200 0 1 {name=l56 lab=VSS}
T {MD2 switch: bbpd_r high (line short): more delay} 2060 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -80 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 1 {name=l57 lab=d1}
C {lab_pin.sym} 1980 -80 0 0 {name=l58 lab=BB}
C {lab_pin.sym} 2020 -50 0 1 {name=l59 lab=x}
C {lab_pin.sym} 2020 -80 0 1 {name=l60 lab=VSS}
T {MO1 steering: takes the sink current to the replica node vr outside FINE} 2260 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 40 0 0 {name=MO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 10 0 1 {name=l61 lab=vr}
C {lab_pin.sym} 2180 40 0 0 {name=l62 lab=FN}
C {lab_pin.sym} 2220 70 0 1 {name=l63 lab=x}
C {lab_pin.sym} 2220 40 0 1 {name=l64 lab=VSS}
T {MO2 steering: takes the sink current to vr while bbpd_r is low, so the idle x waits at VCTRL's level and has no charge to hand VCTRL when the sink turns on} 2460 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 40 0 0 {name=MO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 10 0 1 {name=l65 lab=vr}
C {lab_pin.sym} 2380 40 0 0 {name=l66 lab=BBN}
C {lab_pin.sym} 2420 70 0 1 {name=l67 lab=x}
C {lab_pin.sym} 2420 40 0 1 {name=l68 lab=VSS}
T {MUP FINE source: equal to MFR, so it matches the sink; always on, its current steered, so no charge is stored on its source} 2860 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -320 0 0 {name=MUP l=23u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -290 0 1 {name=l69 lab=y}
C {lab_pin.sym} 2780 -320 0 0 {name=l70 lab=VPB}
C {lab_pin.sym} 2820 -350 0 1 {name=l71 lab=vdp}
C {lab_pin.sym} 2820 -320 0 1 {name=l72 lab=VDD}
T {MU1 switch: bbpd_r low (line long): less delay} 2860 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -170 0 1 {name=l73 lab=u1}
C {lab_pin.sym} 2780 -200 0 0 {name=l74 lab=BB}
C {lab_pin.sym} 2820 -230 0 1 {name=l75 lab=y}
C {lab_pin.sym} 2820 -200 0 1 {name=l76 lab=VDD}
T {MU2 switch: on in FINE} 2860 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -80 0 0 {name=MU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -50 0 1 {name=l77 lab=VCTRL}
C {lab_pin.sym} 2780 -80 0 0 {name=l78 lab=FN}
C {lab_pin.sym} 2820 -110 0 1 {name=l79 lab=u1}
C {lab_pin.sym} 2820 -80 0 1 {name=l80 lab=VDD}
T {MQ1 steering: takes the source current to vr outside FINE} 3060 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 40 0 0 {name=MQ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l81 lab=vr}
C {lab_pin.sym} 2980 40 0 0 {name=l82 lab=F}
C {lab_pin.sym} 3020 10 0 1 {name=l83 lab=y}
C {lab_pin.sym} 3020 40 0 1 {name=l84 lab=VDD}
T {MQ2 steering: takes the source current to vr while bbpd_r is high, so the idle y waits one PMOS drop above VCTRL's level, as when it feeds VCTRL} 3260 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 40 0 0 {name=MQ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l85 lab=vr}
C {lab_pin.sym} 3180 40 0 0 {name=l86 lab=BBN}
C {lab_pin.sym} 3220 10 0 1 {name=l87 lab=y}
C {lab_pin.sym} 3220 40 0 1 {name=l88 lab=VDD}
T {Replica of the bias branch (MBP, MBN) at a fifth of its current: MVP on VPB feeds the diode MVN, whose gate vr then sits at VCTRL (-4..-18 mV off at the lock VCTRL of tt and ff -20 C, fs -20 C, ss and sf 85 C; +-3 mV for the dumps' +-50 nA), the level at which the FINE dumps hold x and y; 2.0-3.0 uA (2.4 uA at tt -20 C)} 2060 300 0 0 0.15 0.15 {}
T {MVP: MBP's length, a fifth of its width (0.3u against 1.5u)} 2060 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 360 0 0 {name=MVP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l111 lab=vdp}
C {lab_pin.sym} 1980 360 0 0 {name=l112 lab=VPB}
C {lab_pin.sym} 2020 390 0 1 {name=l113 lab=vr}
C {lab_pin.sym} 2020 360 0 1 {name=l114 lab=VDD}
T {MVN diode: MBN's length; 0.5u rather than a fifth of MBN's 2u, which offsets the narrow devices' threshold shifts (0.4u reads 13-34 mV above VCTRL, 0.6u 26-47 mV below)} 2060 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MVN l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l115 lab=vr}
C {lab_pin.sym} 1980 480 0 0 {name=l116 lab=vr}
C {lab_pin.sym} 2020 510 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2020 480 0 1 {name=l118 lab=VSS}
T {MDX dummy: half of MD2 (0.15u against 0.3u, both its ends on d1), gate BBN: as BB turns MD2 on, BBN turns MDX off and takes back MD2's channel and overlap charge on d1 (VCTRL in FINE); it switches onto VCTRL only while MD1 connects d1. Kick on VCTRL as the sink turns on (cp_kick bench, five corners at -20 C, against a FINE step of 42-128 uV a cycle): +38..+125 uV the wrong way with the dumps at VDD, +35..+44 uV with the replica dumps alone (same test, seven corner points), -8..+3 uV with MDX and MUX} 2060 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MDX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l119 lab=d1}
C {lab_pin.sym} 1980 600 0 0 {name=l120 lab=BBN}
C {lab_pin.sym} 2020 630 0 1 {name=l121 lab=d1}
C {lab_pin.sym} 2020 600 0 1 {name=l122 lab=VSS}
T {MUX dummy: half of MU1 (0.15u against 0.3u, both its ends on u1), gate BBN: cancels MU1's channel and overlap charge on u1 (VCTRL through MU2 in FINE). Kick as the source turns on (cp_kick, five corners at -20 C): -27..-59 uV the wrong way before, -5..-9 uV with it} 2860 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MUX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l123 lab=u1}
C {lab_pin.sym} 2780 600 0 0 {name=l124 lab=BBN}
C {lab_pin.sym} 2820 630 0 1 {name=l125 lab=u1}
C {lab_pin.sym} 2820 600 0 1 {name=l126 lab=VDD}
T {CS filter to VSS: with the cells' gate capacitance it sets the step per cycle of each gear} 3660 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -200 0 0 {name=CS model=cap_cmim w=67u l=67u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -230 0 1 {name=l89 lab=VCTRL}
C {lab_pin.sym} 3600 -170 0 1 {name=l90 lab=VSS}
T {CD filter to VDD: its share of the filter lifts VCTRL with VDD and cancels the cells' supply sensitivity} 3660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=CD model=cap_cmim w=32.9u l=32.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l91 lab=VCTRL}
C {lab_pin.sym} 3600 30 0 1 {name=l92 lab=VDD}
T {Off (R22): while EN is low (ENB high) MPK holds VCTRL and MPV holds VPB at VSS, and MHD cuts vdp, the source of every PMOS on VPB in cp (MBP, MVP, MFR, MUP): no DC path, and the cells' MPS (on VPB at VSS) hold every MID high behind the stopped clock, as they hold the shapers' outputs; with VPB near VDD instead the MIDs floated to mid-rail and the chain inverters drew about 0.3 mA} 460 120 0 0 0.15 0.15 {}
T {MPK: 0.3u at minimum length empties the filter from 0.25 V in tens of ns; it leaks well under 1 nA onto VCTRL once EN is high} 460 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MPK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l127 lab=VCTRL}
C {lab_pin.sym} 380 200 0 0 {name=l128 lab=ENB}
C {lab_pin.sym} 420 230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l130 lab=VSS}
T {MPV: VPB to VSS, as MPK} 460 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MPV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l131 lab=VPB}
C {lab_pin.sym} 380 320 0 0 {name=l132 lab=ENB}
C {lab_pin.sym} 420 350 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 420 320 0 1 {name=l134 lab=VSS}
T {MHD header of vdp: wide, so its drop (about 3 mV at the bias branch's and replica's current) moves the PMOS mirrors by about 2%} 460 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=MHD l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 380 440 0 0 {name=l136 lab=ENB}
C {lab_pin.sym} 420 470 0 1 {name=l137 lab=vdp}
C {lab_pin.sym} 420 440 0 1 {name=l138 lab=VDD}
C {iopin.sym} -380 -200 0 1 {name=p1 lab=VCTRL}
C {iopin.sym} -380 -180 0 1 {name=p2 lab=VPB}
C {ipin.sym} -380 -160 0 0 {name=p3 lab=RST}
C {ipin.sym} -380 -150 0 0 {name=p14 lab=ENB}
C {ipin.sym} -380 -140 0 0 {name=p4 lab=DONE}
C {ipin.sym} -380 -120 0 0 {name=p5 lab=C}
C {ipin.sym} -380 -100 0 0 {name=p6 lab=FEN}
C {ipin.sym} -380 -80 0 0 {name=p7 lab=F}
C {ipin.sym} -380 -60 0 0 {name=p8 lab=FN}
C {ipin.sym} -380 -40 0 0 {name=p9 lab=BB}
C {ipin.sym} -380 -20 0 0 {name=p10 lab=BBN}
C {ipin.sym} -380 -10 0 0 {name=p13 lab=BE}
C {iopin.sym} -380 0 0 1 {name=p11 lab=VDD}
C {iopin.sym} -380 20 0 1 {name=p12 lab=VSS}
