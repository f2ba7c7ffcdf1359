v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffr: light rising-edge flop with an asynchronous clear, for the reference DLL's start count and gear (R25): two transmission-gate latches with weak keepers, Q = NOR(QN, R).} -400 -400 0 0 0.25 0.25 {}
T {CK and CKB come from outside (CLK and one shared inverter), so the flop has no clock inverter of its own. Q is driven; QN is the slave's kept node: gate loads only, never a switch input.} -400 -360 0 0 0.18 0.18 {}
T {Under R, Q is 0 at once and QN turns 1 through the keeper while CK is low (and through the master when D is consistent).} -400 -330 0 0 0.18 0.18 {}
T {MT1N, MT1P master switch, open while CK is low: 0.56u and 0.84u, about ten times the keeper, so a kit gate on D writes mb at once; MT1P with MT2N loads CK as much as a kit flop's clock pin (1.4u of gate a flop with the shared CKB inverter)} -20 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT1N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MT1P l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l5 lab=D}
C {lab_pin.sym} 380 -120 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 420 -150 0 1 {name=l7 lab=mb}
C {lab_pin.sym} 420 -120 0 1 {name=l8 lab=VDD}
T {MIN, MIP master inverter: drives the slave switch, QN and the slave keeper} 780 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=m}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=mb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=MIP l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l13 lab=m}
C {lab_pin.sym} 1180 -120 0 0 {name=l14 lab=mb}
C {lab_pin.sym} 1220 -150 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 -120 0 1 {name=l16 lab=VDD}
T {MK1N, MK1P master keeper: minimum width at 0.5u length, so the switch overpowers it by about ten times; holds mb while CK is high} 1580 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MK1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=mb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=m}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -120 0 0 {name=MK1P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -90 0 1 {name=l21 lab=mb}
C {lab_pin.sym} 1980 -120 0 0 {name=l22 lab=m}
C {lab_pin.sym} 2020 -150 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 -120 0 1 {name=l24 lab=VDD}
T {MT2N, MT2P slave switch, open while CK is high: as the master's} 2380 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MT2N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=m}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=QN}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -120 0 0 {name=MT2P l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -90 0 1 {name=l29 lab=m}
C {lab_pin.sym} 2780 -120 0 0 {name=l30 lab=CKB}
C {lab_pin.sym} 2820 -150 0 1 {name=l31 lab=QN}
C {lab_pin.sym} 2820 -120 0 1 {name=l32 lab=VDD}
T {MNS, MNR, MPR, MPS: Q = NOR(QN, R), R clears Q at once whatever the clock does; Q drives up to five gates of the gear and the pump} 3180 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l33 lab=Q}
C {lab_pin.sym} 3180 0 0 0 {name=l34 lab=QN}
C {lab_pin.sym} 3220 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 3220 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l37 lab=Q}
C {lab_pin.sym} 3580 0 0 0 {name=l38 lab=R}
C {lab_pin.sym} 3620 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -120 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -90 0 1 {name=l41 lab=pr}
C {lab_pin.sym} 3980 -120 0 0 {name=l42 lab=R}
C {lab_pin.sym} 4020 -150 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 4020 -120 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -120 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -90 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 4380 -120 0 0 {name=l46 lab=QN}
C {lab_pin.sym} 4420 -150 0 1 {name=l47 lab=pr}
C {lab_pin.sym} 4420 -120 0 1 {name=l48 lab=VDD}
T {MK2N, MK2P slave keeper: as the master's; holds QN while CK is low, and sets it to 1 under R} 4780 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MK2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l49 lab=QN}
C {lab_pin.sym} 4780 0 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 4820 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 4820 0 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -120 0 0 {name=MK2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -90 0 1 {name=l53 lab=QN}
C {lab_pin.sym} 5180 -120 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 5220 -150 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 5220 -120 0 1 {name=l56 lab=VDD}
C {ipin.sym} -380 -200 0 0 {name=p1 lab=D}
C {ipin.sym} -380 -180 0 0 {name=p2 lab=CK}
C {ipin.sym} -380 -160 0 0 {name=p3 lab=CKB}
C {ipin.sym} -380 -140 0 0 {name=p4 lab=R}
C {opin.sym} -380 -120 0 1 {name=p5 lab=Q}
C {opin.sym} -380 -100 0 1 {name=p6 lab=QN}
C {iopin.sym} -380 -80 0 1 {name=p7 lab=VDD}
C {iopin.sym} -380 -60 0 1 {name=p8 lab=VSS}
