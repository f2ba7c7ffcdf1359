# SERTEL core drawn: lvl_dn, the 24-cell sensing row at one pitch with a dummy cell at each end, the tap mux on taps
# 6-11 under its taps with its 12 kit select inverters, lvl_up, and the regulator (vreg) left of the row under its
# capacitors.  Magic on the kit's tech, then layout/fix_res.py on the GDS (make layout):
#   magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/core.tcl OUT.gds
# Units are microns.  Devices come from the kit's generators, each in its own tap ring (guard 1); the row's cmim
# loads share one orientation and one metal5 VSS plate rail.
set out [lindex $argv end]

proc R {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# via n at (x, y): a 0.2 um cut area, 0.05 um of metal round it on both sides
proc V {n x y} {
    set lo [lindex {x m1 m2 m3 m4} $n]
    set hi [lindex {x m2 m3 m4 m5} $n]
    R $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# TopVia1 from metal5 to TopMetal1
proc VT {x y} {
    R m5 [expr {$x-0.4}] [expr {$y-0.4}] [expr {$x+0.4}] [expr {$y+0.4}]
    R m6 [expr {$x-0.82}] [expr {$y-0.82}] [expr {$x+0.82}] [expr {$y+0.82}]
    R via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
}
# vertical and horizontal wires of width 0.3
proc WV {layer x y1 y2} { R $layer [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc WH {layer y x1 x2} { R $layer $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
# an input from the left edge on metal4, down to the gate column at c1 on track y
proc IN_ROUTE {c1 y} {
    WH m2 $y [expr {$c1-0.8}] [expr {$c1+0.1}]
    V 2 [expr {$c1-0.6}] $y
    WH m3 $y [expr {$c1-1.35}] [expr {$c1-0.45}]
    V 3 [expr {$c1-1.2}] $y
    WH m4 $y 0 [expr {$c1-1.05}]
}

# a kit device centred at (x, y)
proc dev {name type w l x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 1 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {$x - ($x1+$x2)/2.0}]um
    move n [expr {$y - ($y1+$y2)/2.0}]um
    select clear
}
proc cmim {name x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 2 l 2
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {$x - ($x1+$x2)/2.0}]um
    move n [expr {$y - ($y1+$y2)/2.0}]um
    select clear
}

# ---- scell: two equal inverters (MN 2u/1.5u, MP 8u/0.13u), cmim loads, tap buffer ----
# Columns c1 (first inverter), c2 (second), c3 (tap buffer); NMOS on row yN, PMOS on row yP, loads on yC.
# Left strip of each device is its source, tied to its tap ring (VSS or VREG).
# Metal2: device terminals and gate columns; metal3: tracks A (MID) and B (OUT) and the verticals;
# metal4: the edge from cell to cell; metal5: the loads' VSS plates; TopMetal1: their top plates.
set P 13.0
array set S {c1 2.0 c2 6.5 c3 10.5 yN 3.0 yP 12.3 yC 21.5 yA 6.2 yB 5.4}
# A dummy (scell_dummy) has the same devices and loads, each device's drain tied to its source, the gates on VSS
# and the loads' top plates on their VSS rail.
proc scell {{dummy 0}} {
    global P S
    foreach k [array names S] { set $k $S($k) }
    set cell [expr {$dummy ? "scell_dummy" : "scell"}]
    load $cell -silent
    dev MN1 sg13_lv_nmos 2 1.5 $c1 $yN
    dev MN2 sg13_lv_nmos 2 1.5 $c2 $yN
    dev MNT sg13_lv_nmos 1 0.13 $c3 [expr {$yN-0.5}]
    dev MP1 sg13_lv_pmos 8 0.13 $c1 $yP
    dev MP2 sg13_lv_pmos 8 0.13 $c2 $yP
    dev MPT sg13_lv_pmos 2 0.13 $c3 [expr {$yP+3.0}]
    cmim C1 [expr {$c1+0.255}] $yC
    cmim C2 [expr {$c2+0.255}] $yC
    # sources to tap rings
    foreach c [list $c1 $c2] {
        R m1 [expr {$c-1.53}] [expr {$yN-0.93}] [expr {$c-0.79}] [expr {$yN+0.93}]
        R m1 [expr {$c-0.845}] [expr {$yP-3.93}] [expr {$c-0.125}] [expr {$yP+3.93}]
    }
    R m1 [expr {$c3-0.845}] [expr {$yN-0.93}] [expr {$c3-0.125}] [expr {$yN-0.07}]
    R m1 [expr {$c3-0.845}] [expr {$yP+2.07}] [expr {$c3-0.125}] [expr {$yP+3.93}]
    # rails: VSS under the NMOS rings, VREG (3 um of metal1) over the PMOS rings, one n-well over the PMOS row
    R m1 0 0.3 $P 1.0
    foreach x [list [expr {$c1-1.53}] [expr {$c2-1.53}] [expr {$c3-0.845}]] {
        R m1 $x 0.9 [expr {$x+0.16}] [expr {$yN-1.5}]
    }
    R m1 0 [expr {$yP+4.51}] $P 19.6
    R nwell 0 [expr {$yP-5.05}] $P [expr {$yP+5.05}]
    # unused gate pads grown to metal2's least area
    R m2 [expr {$c3-0.1}] [expr {$yN-0.5-1.365}] [expr {$c3+0.1}] [expr {$yN-0.5-0.575}]
    foreach c [list $c1 $c2] { R m2 [expr {$c-0.1}] [expr {$yP+4.075}] [expr {$c+0.1}] [expr {$yP+4.9}] }
    R m2 [expr {$c3-0.1}] [expr {$yP+4.075}] [expr {$c3+0.1}] [expr {$yP+4.9}]
    if {!$dummy} {
        # gate columns: NMOS top pad to PMOS bottom pad
        R m2 [expr {$c1-0.1}] [expr {$yN+1.075}] [expr {$c1+0.1}] [expr {$yP-4.075}]
        R m2 [expr {$c2-0.1}] [expr {$yN+1.075}] [expr {$c2+0.1}] [expr {$yP-4.075}]
        R m2 [expr {$c3-0.1}] [expr {$yN+0.075}] [expr {$c3+0.1}] [expr {$yP+1.925}]
        # IN: metal4 from the left edge, down to the c1 gate column on track B
        IN_ROUTE $c1 $yB
        # MID: drains of MN1, MP1 on track A to the c2 gate column, up to C1
        V 2 [expr {$c1+0.94}] [expr {$yN+0.6}]
        WV m3 [expr {$c1+0.94}] [expr {$yN+0.45}] [expr {$yA+0.15}]
        WH m3 $yA [expr {$c1+0.105}] [expr {$c2-0.45}]
        WH m2 $yA [expr {$c2-0.8}] [expr {$c2+0.1}]
        V 2 [expr {$c2-0.6}] $yA
        V 2 [expr {$c1+0.255}] [expr {$yP-3.6}]
        WV m3 [expr {$c1+0.255}] [expr {$yA-0.15}] 17.5
        # OUT: drains of MN2, MP2 on track B to the c3 gate column, up to C2, and on metal4 to the right edge
        V 2 [expr {$c2+0.94}] [expr {$yN+0.6}]
        WV m3 [expr {$c2+0.94}] [expr {$yN+0.45}] [expr {$yB+0.15}]
        WH m3 $yB [expr {$c2+0.105}] [expr {$c3-0.45}]
        WH m2 $yB [expr {$c3-0.8}] [expr {$c3+0.1}]
        V 2 [expr {$c3-0.6}] $yB
        V 2 [expr {$c2+0.255}] [expr {$yP-3.6}]
        WV m3 [expr {$c2+0.255}] [expr {$yB-0.15}] 17.5
        V 3 [expr {$c3-1.2}] $yB
        WH m4 $yB [expr {$c3-1.35}] [expr {$P-0.5}]
        # TAP: drains of MNT, MPT on one metal3 column, down to the cell's foot
        V 2 [expr {$c3+0.255}] [expr {$yN-0.5}]
        V 2 [expr {$c3+0.255}] [expr {$yP+3.0}]
        WV m3 [expr {$c3+0.255}] 0 [expr {$yP+3.15}]
        # loads: top plates up through metal4, metal5 and TopVia1; bottom plates on one metal5 VSS rail
        foreach x [list [expr {$c1+0.255}] [expr {$c2+0.255}]] {
            V 3 $x 17.35
            WV m4 $x 17.2 18.1
            V 4 $x 17.95
            R m5 [expr {$x-0.6}] 17.7 [expr {$x+0.6}] 19.2
            VT $x 18.75
            R m6 [expr {$x-0.82}] 17.93 [expr {$x+0.82}] [expr {$yC+0.82}]
        }
    } else {
        foreach c [list $c1 $c2] {
            R m1 [expr {$c+0.79}] [expr {$yN-0.93}] [expr {$c+1.53}] [expr {$yN+0.93}]
            R m1 [expr {$c+0.125}] [expr {$yP-3.93}] [expr {$c+0.845}] [expr {$yP+3.93}]
            # gates to their own tap rings, the facing pads grown
            R m1 [expr {$c-0.15}] [expr {$yN+1.115}] [expr {$c+0.15}] [expr {$yN+1.67}]
            R m1 [expr {$c-0.15}] [expr {$yP-4.67}] [expr {$c+0.15}] [expr {$yP-4.115}]
            R m2 [expr {$c-0.1}] [expr {$yP-4.865}] [expr {$c+0.1}] [expr {$yP-4.075}]
        }
        R m1 [expr {$c3+0.125}] [expr {$yN-0.93}] [expr {$c3+0.845}] [expr {$yN-0.07}]
        R m1 [expr {$c3+0.125}] [expr {$yP+2.07}] [expr {$c3+0.845}] [expr {$yP+3.93}]
        R m1 [expr {$c3-0.15}] [expr {$yN-0.5+0.615}] [expr {$c3+0.15}] [expr {$yN-0.5+1.17}]
        R m1 [expr {$c3-0.15}] [expr {$yP+3.0-1.67}] [expr {$c3+0.15}] [expr {$yP+3.0-1.115}]
        R m2 [expr {$c3-0.1}] [expr {$yN-0.5+0.575}] [expr {$c3+0.1}] [expr {$yN-0.5+1.365}]
        R m2 [expr {$c3-0.1}] [expr {$yP+3.0-1.865}] [expr {$c3+0.1}] [expr {$yP+3.0-1.075}]
        foreach x [list [expr {$c1+0.255}] [expr {$c2+0.255}]] {
            R m5 [expr {$x-0.6}] 17.7 [expr {$x+0.6}] 19.95
            VT $x 18.75
            R m6 [expr {$x-0.82}] 17.93 [expr {$x+0.82}] [expr {$yC+0.82}]
        }
    }
    R m5 0 [expr {$yC-1.6}] $P [expr {$yC+1.6}]
    save $cell
}

# a via on a device's own metal strip: the cut and the upper metal only
proc Vb {n x y} {
    set hi [lindex {x m2 m3 m4 m5} $n]
    R $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# metal1 rail to a metal3 column at x, and metal3 to a metal5 rail at x
proc up13 {x y} { V 1 [expr {$x+0.4}] $y; R m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.55}] [expr {$y+0.15}]; V 2 $x $y }
proc up35 {x y} { V 3 $x $y; R m4 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.55}] [expr {$y+0.15}]; V 4 [expr {$x+0.4}] $y }
# a cmim top plate from metal3 at (x, 17.2) up to TopMetal1
proc capstack {x yC} {
    V 3 $x 17.35
    WV m4 $x 17.2 18.1
    V 4 $x 17.95
    R m5 [expr {$x-0.6}] 17.7 [expr {$x+0.6}] 19.2
    VT $x 18.75
    R m6 [expr {$x-0.82}] 17.93 [expr {$x+0.82}] [expr {$yC+0.82}]
}

# ---- lvl_dn: one sensing inverter (MP 4u) with its cmim load; CKC on metal4 at the left, T0 on metal4 at the right ----
proc lvl_dn {} {
    global S
    foreach k [array names S] { set $k $S($k) }
    set W 5.0
    load lvl_dn -silent
    dev MN1 sg13_lv_nmos 2 1.5 $c1 $yN
    dev MP1 sg13_lv_pmos 4 0.13 $c1 [expr {$yP+2.0}]
    cmim C1 [expr {$c1+0.255}] $yC
    R m1 [expr {$c1-1.53}] [expr {$yN-0.93}] [expr {$c1-0.79}] [expr {$yN+0.93}]
    R m1 [expr {$c1-0.845}] [expr {$yP+2.0-1.93}] [expr {$c1-0.125}] [expr {$yP+2.0+1.93}]
    R m1 0 0.3 $W 1.0
    R m1 [expr {$c1-1.53}] 0.9 [expr {$c1-1.37}] [expr {$yN-1.5}]
    R m1 0 [expr {$yP+4.51}] $W 19.6
    R nwell 0 [expr {$yP-5.05}] $W [expr {$yP+5.05}]
    R m2 [expr {$c1-0.1}] [expr {$yP+2.0+2.075}] [expr {$c1+0.1}] [expr {$yP+4.9}]
    R m2 [expr {$c1-0.1}] [expr {$yN+1.075}] [expr {$c1+0.1}] [expr {$yP+2.0-2.075}]
    IN_ROUTE $c1 $yB
    V 2 [expr {$c1+0.94}] [expr {$yN+0.6}]
    WV m3 [expr {$c1+0.94}] [expr {$yN+0.45}] [expr {$yB+0.15}]
    WH m3 $yB [expr {$c1+0.105}] 4.35
    V 3 4.2 $yB
    WH m4 $yB 4.05 $W
    V 2 [expr {$c1+0.255}] [expr {$yP+2.0-1.6}]
    WV m3 [expr {$c1+0.255}] [expr {$yB-0.15}] 17.5
    capstack [expr {$c1+0.255}] $yC
    R m5 0 [expr {$yC-1.6}] $W [expr {$yC+1.6}]
    save lvl_dn
}

# ---- tg: the mux leaf under its tap; x from the leaf's axis.  NMOS on the VSS_T rail, PMOS under the VREG_T rail.
# A (the tap) on the left strips, B (MUXO) on the right strips; EN (MST) from below, ENB (MSB) round the left.
array set T {yTN -6.4 yTP -3.2 yI -12.8 yM -1.0}
proc tg {} {
    global T
    foreach k [array names T] { set $k $T($k) }
    load tg -silent
    dev MN sg13_lv_nmos 0.6 0.13 0 $yTN
    dev MP sg13_lv_pmos 1.2 0.13 0 $yTP
    # unused gate pads grown
    R m2 -0.1 [expr {$yTN+0.375}] 0.1 [expr {$yTN+1.165}]
    R m2 -0.1 [expr {$yTP-1.465}] 0.1 [expr {$yTP-0.675}]
    # A and B; the NMOS strips grown to metal2's least area
    R m2 -0.75 [expr {$yTN-0.165}] -0.155 [expr {$yTN+0.165}]
    R m2 0.155 [expr {$yTN-0.165}] 0.75 [expr {$yTN+0.165}]
    R m3 -0.4 [expr {$yTN-0.15}] -0.11 0.2
    Vb 2 -0.255 $yTN
    Vb 2 -0.255 $yTP
    R m3 0.11 [expr {$yTN-0.15}] 0.4 [expr {$yM+0.15}]
    Vb 2 0.255 $yTN
    Vb 2 0.255 $yTP
    R via3 0.155 [expr {$yM-0.1}] 0.355 [expr {$yM+0.1}]
    R m4 0.105 [expr {$yM-0.15}] 0.405 [expr {$yM+0.15}]
    # EN: NMOS bottom pad down to the true select inverter's output
    R m2 -0.1 [expr {$yI+2.45}] 0.1 [expr {$yTN-0.375}]
    # ENB: PMOS top pad up, left over A, down on metal3 to the complement inverter
    R m2 -0.1 [expr {$yTP+0.675}] 0.1 [expr {$yTP+1.65}]
    R m2 -1.59 [expr {$yTP+1.35}] 0.1 [expr {$yTP+1.65}]
    V 2 -1.44 [expr {$yTP+1.5}]
    R m3 -1.59 [expr {$yI+2.15}] -1.29 [expr {$yTP+1.65}]
    save tg
}

# ---- lvl_up: MUXO (VREG level) to COUT (VDD level); x from xu.  MNK, MN1, MN2 on the VSS_T rail; MP1 (VREG well)
# under the VREG_T rail, MP2 (VDD well) under a VDD segment.
proc lvl_up {} {
    global T
    foreach k [array names T] { set $k $T($k) }
    load lvl_up -silent
    set yK -6.1
    dev MNK sg13_lv_nmos 0.15 4 -7.2 $yK gate_to_diffcont 0.35
    dev MN1 sg13_lv_nmos 1 0.13 -2.8 -6.2
    dev MP1 sg13_lv_pmos 2 0.13 0 -3.6
    dev MN2 sg13_lv_nmos 2 0.13 3.0 -5.7
    dev MP2 sg13_lv_pmos 4 0.13 6.0 -4.6
    # sources to rings
    R m1 [expr {-7.2-2.94}] [expr {$yK-0.105}] [expr {-7.2-2.2}] [expr {$yK+0.105}]
    R m1 [expr {-7.2-2.94}] -7.3 [expr {-7.2-2.78}] [expr {$yK-0.6}]
    # MNK's drain strips grown: metal1 and metal2 least areas
    R m1 [expr {-7.2+2.2}] [expr {$yK-0.3}] [expr {-7.2+2.6}] [expr {$yK+0.3}]
    R m2 [expr {-7.2+2.25}] [expr {$yK-0.145}] [expr {-7.2+2.85}] [expr {$yK+0.145}]
    R m2 [expr {-7.2-2.85}] [expr {$yK-0.145}] [expr {-7.2-2.25}] [expr {$yK+0.145}]
    R m1 [expr {-2.8-0.845}] [expr {-6.2-0.43}] [expr {-2.8-0.125}] [expr {-6.2+0.43}]
    R m1 -0.845 [expr {-3.6-0.93}] -0.125 [expr {-3.6+0.93}]
    R m1 [expr {3.0-0.845}] [expr {-5.7-0.93}] [expr {3.0-0.125}] [expr {-5.7+0.93}]
    R m1 [expr {6.0-0.845}] [expr {-4.6-1.93}] [expr {6.0-0.125}] [expr {-4.6+1.93}]
    # VDD segment over MP2's ring
    R m1 4.6 -2.09 7.5 -1.6
    # unused gate pads grown
    R m2 -2.9 [expr {-6.2-1.365}] -2.7 [expr {-6.2-0.575}]
    R m2 -0.1 [expr {-3.6+1.075}] 0.1 -1.735
    R m2 2.9 [expr {-5.7-1.865}] 3.1 [expr {-5.7-1.075}]
    R m2 5.9 [expr {-4.6+2.075}] 6.1 -1.735
    # MNK gate to VREG_T
    R m2 -7.35 [expr {$yK+0.16}] -7.05 -1.7
    V 1 -7.2 -1.85
    # IN: MNK drain, MN1 and MP1 gates, up to the MUXO bus
    Vb 2 [expr {-7.2+2.35}] $yK
    R m3 [expr {-4.85-0.15}] [expr {$yK-0.15}] [expr {-4.85+0.15}] [expr {$yM+0.15}]
    V 3 -4.85 $yM
    R m2 -2.9 [expr {-6.2+0.575}] -2.7 -4.675
    R m2 -5.0 -4.965 0.1 -4.675
    V 2 -4.85 -4.82
    # X: MN1, MP1 drains to MN2's top pad, and by metal2 to MP2's bottom pad
    Vb 2 -2.545 -6.2
    Vb 2 0.255 -3.6
    R m3 -2.695 -6.35 0.405 -6.05
    R m3 0.105 -6.35 0.405 -3.45
    R m3 0.105 -4.63 3.15 -4.33
    Vb 2 3.0 -4.48
    R m2 2.9 [expr {-5.7+1.075}] 4.65 [expr {-5.7+1.365}]
    R m2 4.35 -6.965 4.65 -4.335
    R m2 4.35 -6.965 6.1 -6.675
    # OUT: MN2, MP2 drains, to the right
    Vb 2 3.255 -5.4
    Vb 2 6.255 -5.4
    R m3 3.105 -5.55 8.5 -5.25
    # MP2's VDD segment down to the VDD rail of the select gates
    V 1 7.2 -1.85
    R m2 7.05 [expr {$yI+3.78}] 7.35 -1.85
    V 1 7.2 [expr {$yI+3.78}]
    save lvl_up
}

scell
scell 1
lvl_dn
tg
lvl_up
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# ---- core ----
load core -silent
set xu 154.0
proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}
set xdn [expr {-$P-5.0}]
place scell_dummy [expr {-$P}] 0
place scell_dummy [expr {24*$P}] 0
place lvl_dn $xdn 0
for {set i 1} {$i <= 24} {incr i} {
    place scell [expr {($i-1)*$P}] 0
}
# the edge runs through cells 1..12; cells 13..24 hold their input on VSS
for {set i 1} {$i <= 11} {incr i} {
    WH m4 $S(yB) [expr {$i*$P-0.6}] [expr {$i*$P+0.1}]
}
for {set i 13} {$i <= 24} {incr i} {
    set x [expr {($i-1)*$P+0.3}]
    R m4 [expr {$x-0.15}] 1.15 [expr {$x+0.15}] [expr {$S(yB)+0.15}]
    V 3 $x 1.3
    R m3 [expr {$x-0.15}] 0.7 [expr {$x+0.15}] 1.45
    V 2 $x 0.85
    R m2 [expr {$x-0.15}] 0.35 [expr {$x+0.15}] 1.0
    V 1 $x 0.5
}
# tap mux on taps 6..11 and its select gates
set yI $T(yI)
for {set k 6} {$k <= 11} {incr k} {
    set xg [expr {($k-1)*$P+11.01}]
    place tg $xg 0
    place sg13g2_inv_1 [expr {$xg-2.41}] $yI
    place sg13g2_inv_1 [expr {$xg-0.97}] $yI
    # MST: true inverter output up to the NMOS gate (metal2 in tg)
    Vb 1 $xg [expr {$yI+2.6}]
    # MSB: complement output to the true inverter's input and up on metal3
    R via1 [expr {$xg-1.54}] [expr {$yI+1.585}] [expr {$xg-1.34}] [expr {$yI+1.785}]
    R via1 [expr {$xg-0.6}] [expr {$yI+1.585}] [expr {$xg-0.4}] [expr {$yI+1.785}]
    R m2 [expr {$xg-1.55}] [expr {$yI+1.535}] [expr {$xg-0.35}] [expr {$yI+1.835}]
    R m2 [expr {$xg-1.55}] [expr {$yI+1.535}] [expr {$xg-1.33}] [expr {$yI+2.45}]
    V 2 [expr {$xg-1.44}] [expr {$yI+2.3}]
    # MSk: input of the complement inverter, down to the foot
    R via1 [expr {$xg-2.04}] [expr {$yI+1.585}] [expr {$xg-1.84}] [expr {$yI+1.785}]
    R m2 [expr {$xg-2.04}] [expr {$yI-3.0}] [expr {$xg-1.84}] [expr {$yI+1.835}]
    box [expr {$xg-2.04}]um [expr {$yI-3.0}]um [expr {$xg-1.84}]um [expr {$yI-2.8}]um
    label MS$k FreeSans 0.2 0 0 0 c m2
}
place lvl_up $xu 0
# MUXO bus
WH m4 $T(yM) [expr {5*$P+11.01+0.105}] [expr {$xu-4.7}]
# rails
R m1 [expr {$xdn-5.0}] 0.3 $xdn 1.0
R m1 [expr {$xdn-3.0}] [expr {$S(yP)+4.51}] $xdn 19.6
R m5 [expr {$xdn-5.0}] [expr {$S(yC)-1.6}] $xdn [expr {$S(yC)+1.6}]
R m1 [expr {$xdn-3.0}] [expr {$T(yTP)+1.11}] [expr {$xu+1.5}] [expr {$T(yTP)+1.6}]
R m1 [expr {$xdn-5.0}] [expr {$T(yTN)-1.45}] [expr {$xu+4.3}] [expr {$T(yTN)-0.81}]
R m1 [expr {$xdn-5.0}] [expr {$yI-0.22}] [expr {$xu+7.5}] [expr {$yI+0.22}]
R m1 [expr {$xdn-5.0}] [expr {$yI+3.56}] [expr {$xu+7.5}] [expr {$yI+4.0}]
# VSS spine (metal3) from the select gates' rail to the loads' metal5 rail; VREG spine from VREG_T to the row
set xs [expr {$xdn-4.5}]
set xr [expr {$xdn-2.5}]
R m3 [expr {$xs-0.15}] [expr {$yI-0.15}] [expr {$xs+0.15}] [expr {$S(yC)+0.15}]
up13 $xs 0.65
up13 $xs [expr {$T(yTN)-1.13}]
up13 $xs $yI
up35 $xs $S(yC)
R m3 [expr {$xr-1.0}] [expr {$T(yTP)+1.2}] [expr {$xr+1.6}] [expr {$S(yP)+5.05}]
up13 $xr [expr {$T(yTP)+1.35}]
up13 $xr [expr {$S(yP)+4.9}]
# CKC on metal4 from the left
WH m4 $S(yB) [expr {$xdn-5.0}] [expr {$xdn+0.95}]
# T0 over the left dummy to cell 1
WH m4 $S(yB) [expr {$xdn+4.9}] 0.1
# ---- vreg, left of the row: one row of devices (each in its own tap ring, tops on one line), one channel of
# metal4 tracks over it (metal3 drops from every terminal and ring; each track cut to its drops, so nets that do not
# overlap share a level), MCAP's columns over the channel and the capacitors over those (cmim bottom plates on
# metal5, top plates on TopMetal1).  VSS and VREG join the core's spines, VDD its rail.
# Levels, bottom up: the pass gate X between VDD and Z, which follow VDD, and a VDD track (VDDs) over Z along X's
# span; the quiet nets that cross that span (EN, VREG) far above.
set vlev {VDD {X XS Y FA SB} {Z YC TAIL VBN} {VDDs VBNC} FX VBC VBP VREF EN VREG}
set i 0
foreach lv $vlev {
    foreach n $lv { set TY($n) [expr {2.0 + 0.9*$i}] }
    incr i
}
# two 2 um rails over the levels: VSS (every ring, MCAP, COUT's bottom plates) and VREG's for MCAP and COUT, whose
# top edge is the capacitor row's foot
set TY(VSS) [expr {2.0 + 0.9*$i + 0.9}]
set yCV [expr {$TY(VSS) + 2.8}]
set vcb [expr {$yCV + 1.2}]
set vtop 1.0
set vcur -25.5
set vxmin $vcur
# a drop from (x, y0) up to the net's track: metal3 and a via3 (on VSS's rail low, under MCAP's legs)
proc drop {net x y0} {
    global TY DX
    set y [expr {$TY($net) - ($net eq "VSS" ? 0.7 : 0.0)}]
    R m3 [expr {$x-0.1}] [expr {$y0-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    R via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    lappend DX($net) $x
}
# via2 on a 0.2 um metal2 strip, metal3 as narrow as the strip
proc Vn {x y} {
    R m3 [expr {$x-0.1}] [expr {$y-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
    R via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# place a generated cell with its box's right edge at the cursor and its top at vtop; returns the box
proc vplace {name extra} {
    global vcur vtop vxmin
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {$vcur - $extra - $x2}]um
    move n [expr {$vtop - $y2}]um
    lassign [box values] x1 y1 x2 y2
    select clear
    set vcur [expr {$x1 - 1.6}]
    set vxmin $x1
    return [list $x1 $y1 $x2 $y2]
}
# the tap ring to its net: a metal1 tab from the ring's left side, up through metal2 to a drop
proc ringtie {net rx1 ry2} {
    set x [expr {$rx1-0.45}]
    set y [expr {$ry2-0.45}]
    V 1 $x $y
    R m1 $x [expr {$y-0.15}] [expr {$rx1+0.16}] [expr {$y+0.15}]
    R m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.6}]
    Vn $x [expr {$y+0.45}]
    drop $net $x [expr {$y+0.45}]
}
# a MOSFET: left strip s, gate g, right strip d, ring to net ring.  Gates of L under 0.44 um leave from the bottom
# pad and rise beside the ring.
proc vmos {name type w l s g d ring args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 1 {*}$args
    set bot [expr {$l < 0.44}]
    lassign [vplace $name [expr {$bot ? 1.0 : 0.0}]] x1 y1 x2 y2
    set xc [expr {($x1+$x2)/2.0}]
    set pm [string match *pmos $type]
    set yc [expr {$y2 - $w/2.0 - 1.05}]
    set in 0.38
    ringtie $ring [expr {$x1+$in}] [expr {$y2-$in}]
    set o [expr {$l/2.0 + ([lsearch $args gate_to_diffcont] < 0 ? 0.19 : 0.40)}]
    set h [expr {$w/2.0}]
    # gate pads grown to metal2's least area
    R m2 [expr {$xc-0.1}] [expr {$yc+$h+0.075}] [expr {$xc+0.1}] [expr {$yc+$h+0.9}]
    if {[lsearch $args botc] < 0} { R m2 [expr {$xc-0.1}] [expr {$yc-$h-0.9}] [expr {$xc+0.1}] [expr {$yc-$h-0.075}] }
    foreach net [list $s $d] sx [list -1 1] {
        set x [expr {$xc+$sx*$o}]
        set xv $x
        if {$w < 1.0} {
            # short strips grown outward to metal2's least area
            set hp [expr {max(min($h-0.03, 0.165), 0.145)}]
            R m2 [expr {min($x, $x+$sx*0.55)}] [expr {$yc-$hp}] [expr {max($x, $x+$sx*0.55)}] [expr {$yc+$hp}]
            if {$w < 0.5} {
                # and their metal1 grown to its least area (the contacts moved out from the gate)
                set xv [expr {$x+$sx*0.25}]
                R m1 [expr {$x-0.2}] [expr {$yc-0.3}] [expr {$x+0.2}] [expr {$yc+0.3}]
            }
        }
        Vn $xv $yc
        drop $net $xv $yc
    }
    if {$bot} {
        set yb [expr {$y1-0.5}]
        set xg [expr {$x2+0.6}]
        R m2 [expr {$xc-0.1}] [expr {$yb-0.15}] [expr {$xc+0.1}] [expr {$yc-$h-0.075}]
        R m2 [expr {$xc-0.1}] [expr {$yb-0.15}] [expr {$xg+0.15}] [expr {$yb+0.15}]
        V 2 $xg $yb
        drop $g $xg $yb
    } else {
        set yg [expr {$yc+$h+0.22}]
        Vn $xc $yg
        drop $g $xc $yg
    }
}
# a poly resistor (rhigh, rppd), 0.5 um wide: top head to net top, bottom head to net bot (rising beside the ring)
proc vres {name type l top bot} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w 0.5 l $l bar 0 guard 1
    lassign [vplace $name 1.0] x1 y1 x2 y2
    set xc [expr {($x1+$x2)/2.0}]
    ringtie VSS [expr {$x1+0.38}] [expr {$y2-0.38}]
    set yt [expr {$y2-1.21}]
    set ybh [expr {$y1+1.21}]
    R m2 [expr {$xc-0.18}] [expr {$yt-0.5}] [expr {$xc+0.18}] [expr {$yt+0.185}]
    Vn $xc $yt
    drop $top $xc $yt
    set yb [expr {$y1-0.5}]
    set xg [expr {$x2+0.6}]
    R m2 [expr {$xc-0.18}] [expr {$yb-0.15}] [expr {$xc+0.18}] [expr {$ybh+0.185}]
    R m2 [expr {$xc-0.18}] [expr {$yb-0.15}] [expr {$xg+0.15}] [expr {$yb+0.15}]
    V 2 $xg $yb
    drop $bot $xg $yb
}
# devices, from the core outwards: the pass gate's five first (X short, its span clear of quiet devices), then the
# gain stage's mirror, folds and pair, and the bias
vmos MPASS sg13_lv_pmos 52 0.13 VDD X VREG VDD
vmos MEN sg13_lv_pmos 0.5 0.13 VDD EN X VDD gate_to_diffcont 0.35
vres RZ rppd 60 X Z
vmos MCX sg13_lv_pmos 2 0.5 FX VBC X VDD
vmos MNCX sg13_lv_nmos 2 2 XS VBNC X VSS
vmos MNX sg13_lv_nmos 1 1.5 VSS YC XS VSS
vmos MNA sg13_lv_nmos 1 1.5 Y YC VSS VSS
vmos MNCA sg13_lv_nmos 2 2 YC VBNC Y VSS
vmos MCA sg13_lv_pmos 2 0.5 FA VBC YC VDD
vmos MPA sg13_lv_pmos 12 1 VDD VBP FA VDD
vmos MPX sg13_lv_pmos 12 1 VDD VBP FX VDD
# the input pair, each side as two halves in A B B A order
vmos M1b sg13_lv_nmos 3 0.5 TAIL VREG FA VSS
vmos M2b sg13_lv_nmos 3 0.5 TAIL VREF FX VSS
vmos M2a sg13_lv_nmos 3 0.5 TAIL VREF FX VSS
vmos M1a sg13_lv_nmos 3 0.5 TAIL VREG FA VSS
vres RL rhigh 8 VREG VSS
vmos MT sg13_lv_nmos 6 2 SB VBN TAIL VSS
vmos MEB sg13_lv_nmos 8 0.13 VSS EN SB VSS
vmos MBNC sg13_lv_nmos 0.3 6 VSS VBNC VBNC VSS gate_to_diffcont 0.35
vmos MBP3 sg13_lv_pmos 1 1 VDD VBP VBNC VDD
vmos MBC sg13_lv_pmos 1 2 VDD VBC VBC VDD
vmos MBP sg13_lv_pmos 2 1 VDD VBP VBP VDD
vmos MBN2 sg13_lv_nmos 1 2 SB VBN VBC VSS
vmos MBN1 sg13_lv_nmos 1 2 SB VBN VBP VSS
vmos MB sg13_lv_nmos 1 2 SB VBN VBN VSS
vres RB rhigh 60 VDD VBN
set vrow $vxmin
# capacitor row over the channel, from the core outwards: CC over the pass gate's devices, then the four output
# units
proc vcap {name w {lift 0.0}} {
    global vcur vcb
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $w lmax 60 wmax 60
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {$vcur - $x2}]um
    move n [expr {$vcb + $lift - $y1}]um
    lassign [box values] x1 y1 x2 y2
    select clear
    set vcur [expr {$x1 - 2.0}]
    return [list $x1 $y1 $x2 $y2]
}
set vcur -25.5
set CB(1) [vcap CC 42 3.0]
foreach k {1 2 3 4} { set OB($k) [vcap COUT$k 50] }
set vcl [lindex $OB(4) 0]
set vx0 [expr {min($vrow, $vcl) - 1.0}]
set ycap [expr {$vcb + 51.2}]
# metal4 plates as combs of teeth under 30 um wide, which need no slits
proc comb {x1 x2 y1 y2 {g 1.0}} {
    set n [expr {int(ceil(($x2-$x1+$g)/30.0))}]
    set t [expr {($x2-$x1+$g)/$n - $g}]
    for {set k 0} {$k < $n} {incr k} {
        R m4 [expr {$x1+$k*($t+$g)}] $y1 [expr {$x1+$k*($t+$g)+$t}] $y2
    }
}
# under Z (CC lifted 3 um, clear of MCAP's pads): a VDD shield over MCAP, joined to CC's VDD plate right of the
# row and to the VDD column
set xcc [lindex $CB(1) 0]
R m4 [expr {$xcc-1.3}] [expr {$vcb+0.5}] -23.7 [expr {$vcb+1.6}]
comb [expr {$xcc-1.3}] -23.7 [expr {$vcb+0.5}] [expr {$vcb+50.6}] 0.7
# and a VDD strip on metal5 between Z and the first output unit's VSS plate
R m5 [expr {$xcc-1.25}] [expr {$vcb+1.0}] [expr {$xcc-0.75}] [expr {$vcb+50.0}]
for {set y [expr {$vcb+2.0}]} {$y < $vcb+50.0} {set y [expr {$y+8.0}]} { V 4 [expr {$xcc-1.0}] $y }
set ys [expr {$vcb+4.5}]
R m6 [expr {[lindex $CB(1) 2]-1.5}] [expr {$ys-0.82}] -23.58 [expr {$ys+6.0}]
VT -24.4 $ys
R m5 -24.8 [expr {$ys-1.35}] -24.0 $ys
V 4 -24.4 [expr {$ys-1.2}]
# CC's Z down to its track at the pass device
R m5 -26.2 [expr {$TY(Z)-0.15}] -25.9 [expr {$vcb+3.5}]
V 4 -26.05 $TY(Z)
lappend DX(Z) -26.05
# the output units: bottom plates (VSS) down on metal5 to the VSS rail; top plates (VREG) down on TopMetal1 to a
# TopVia1 under the row's foot, via4 to VREG's rail, which grows into a metal4 comb under them
foreach k {1 2 3 4} {
    lassign $OB($k) x1 y1 x2 y2
    set xb [expr {$x1+1.5}]
    R m5 [expr {$xb-0.5}] [expr {$TY(VSS)-0.45}] [expr {$xb+0.5}] [expr {$y1+0.5}]
    V 4 [expr {$xb-0.25}] $TY(VSS)
    V 4 [expr {$xb+0.25}] $TY(VSS)
    set xt [expr {$x1+5.0}]
    set yv [expr {$vcb-0.8}]
    R m6 [expr {$xt-0.82}] [expr {$yv-0.82}] [expr {$xt+0.82}] [expr {$y1+3.0}]
    VT $xt $yv
    R m5 [expr {$xt-0.4}] [expr {$vcb-1.75}] [expr {$xt+0.4}] $yv
    V 4 [expr {$xt-0.25}] [expr {$vcb-1.6}]
    V 4 [expr {$xt+0.25}] [expr {$vcb-1.6}]
}
comb $vcl [lindex $OB(1) 2] [expr {$yCV+0.5}] $ycap
# MCAP: columns under the capacitor row, each one kit device of two 48u/4.6u fingers (42 devices in all, so that
# the extraction holds 42 MOSFETs rather than one a 10u finger); neighbouring tap rings overlap.  VSS: each of the
# three source/drain strips under a metal2 strip, via1 and via2 along it up to a metal3 plate over the column, the
# outer strips into the ring on metal1, the plate down to the VSS rail.  VREG: the gates' bottom metal2 bar (the
# kit's conn_gates) down to a metal2 bar under the column and a metal3 pad on VREG's rail.
set mnf 2
set mpitch 11.8
proc mcol {name xc} {
    global vcb yCV TY mnf
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name w 48 l 4.6 nf $mnf guard 1 conn_gates 1 viasrc 0 viadrn 0 doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$xc - ($x1+$x2)/2.0}]
    set dy [expr {$vcb + 0.22 - $y1}]
    move e ${dx}um
    move n ${dy}um
    select clear
    # the kit's cell: source/drain strips at local x 0.51, 5.49, 10.47 (metal1, y 0.66-48.52), gate bars on metal2
    # at local y 0.225-0.515 and 48.665-48.955, tap ring from -0.08
    set ya [expr {$dy + 1.0}]
    set yb [expr {$dy + 48.2}]
    foreach lx {0.51 5.49 10.47} {
        set x [expr {$dx + $lx}]
        R m2 [expr {$x-0.15}] [expr {$ya-0.2}] [expr {$x+0.15}] [expr {$yb+0.15}]
        for {set y [expr {$ya+0.5}]} {$y < $yb} {set y [expr {$y+4.0}]} {
            V 1 $x $y
            V 2 $x [expr {$y+2.0}]
        }
    }
    foreach y [list [expr {$dy+11.5}] [expr {$dy+23.5}] [expr {$dy+35.5}]] {
        R m1 [expr {$dx-0.1}] [expr {$y-0.2}] [expr {$dx+0.6}] [expr {$y+0.2}]
        R m1 [expr {$dx+10.38}] [expr {$y-0.2}] [expr {$dx+11.08}] [expr {$y+0.2}]
    }
    R m3 [expr {$xc-5.2}] [expr {$vcb+0.3}] [expr {$xc+5.2}] [expr {$yb+0.6}]
    R m3 [expr {$xc-5.2}] [expr {$TY(VSS)-0.2}] [expr {$xc-0.2}] [expr {$vcb+0.3}]
    R via3 [expr {$xc-4.7}] $TY(VSS) [expr {$xc-0.4}] [expr {$TY(VSS)+0.7}]
    R m2 [expr {$xc-0.6}] [expr {$vcb-0.5}] [expr {$xc+0.6}] [expr {$dy+0.5}]
    R m2 [expr {$xc-5.365}] [expr {$vcb-0.5}] [expr {$xc+5.365}] [expr {$vcb-0.1}]
    R m3 [expr {$xc+0.3}] [expr {$yCV-0.9}] [expr {$xc+5.4}] $vcb
    R via2 [expr {$xc+0.5}] [expr {$vcb-0.4}] [expr {$xc+5.2}] [expr {$vcb-0.2}]
    R via3 [expr {$xc+0.5}] [expr {$yCV-0.8}] [expr {$xc+5.2}] [expr {$yCV+0.6}]
}
set mn 0
for {set xc -31.0} {$xc - 5.8 >= $vcl} {set xc [expr {$xc - $mpitch}]} {
    incr mn
    mcol MCAP$mn $xc
}
# VDDs: over Z along X's span, down to the VDD column
set DX(VDDs) [list [::tcl::mathfunc::min {*}$DX(X)]]
R via3 -24.1 [expr {$TY(VDDs)-0.1}] -23.9 [expr {$TY(VDDs)+0.1}]
# tracks, each from its first drop to its last; VREF and EN from the left edge, VDD and VREG on to the core
set vend {VDD -23.85 VDDs -23.85 VREG -20.35}
foreach lv $vlev {
    set spans {}
    foreach n $lv {
        set xa [expr {[::tcl::mathfunc::min {*}$DX($n)] - 0.3}]
        set xb [expr {[::tcl::mathfunc::max {*}$DX($n)] + 0.3}]
        if {$n in {VREF EN}} { set xa $vx0 }
        if {[dict exists $vend $n]} { set xb [dict get $vend $n] }
        set hw [expr {$n in {VDD VDDs VREG} ? 0.3 : 0.15}]
        R m4 $xa [expr {$TY($n)-$hw}] $xb [expr {$TY($n)+$hw}]
        lappend spans [list $xa $xb $n]
    }
    set spans [lsort -real -index 0 $spans]
    for {set k 1} {$k < [llength $spans]} {incr k} {
        if {[lindex $spans $k 0] < [lindex $spans [expr {$k-1}] 1] + 0.4} { error "level overlap: $spans" }
    }
}
# the rails: VSS to the core's spine, VREG's to its spine
R m4 $vx0 [expr {$TY(VSS)-1.0}] -22.35 [expr {$TY(VSS)+1.0}]
R via3 [expr {$xs-0.1}] [expr {$TY(VSS)-0.1}] [expr {$xs+0.1}] [expr {$TY(VSS)+0.1}]
R m4 $vx0 [expr {$yCV-1.0}] -20.35 [expr {$yCV+1.0}]
R via3 -21.1 [expr {$yCV-0.1}] -20.9 [expr {$yCV+0.1}]
R via3 -21.1 [expr {$TY(VREG)-0.1}] -20.9 [expr {$TY(VREG)+0.1}]
# VDD: the column from the select gates' rail up through the channel to the shield
set yV [expr {$yI+3.78}]
R m1 -24.3 [expr {$yI+3.56}] [expr {$xdn-5.0}] [expr {$yI+4.0}]
R m3 -24.1 [expr {$yV-0.15}] -23.9 [expr {$vcb+1.15}]
R via3 -24.1 [expr {$TY(VDD)-0.1}] -23.9 [expr {$TY(VDD)+0.1}]
R via3 -24.1 [expr {$vcb+0.9}] -23.9 [expr {$vcb+1.1}]
V 2 -24.0 $yV
R m2 -24.15 [expr {$yV-0.15}] -23.45 [expr {$yV+0.15}]
V 1 -23.6 $yV
# ports
proc port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2 0 0 0 c $layer
}
port CKC m4 [expr {$xdn-5.0}] [expr {$S(yB)-0.15}] [expr {$xdn-4.7}] [expr {$S(yB)+0.15}]
port VSS m3 [expr {$xs-0.15}] 5.0 [expr {$xs+0.15}] 5.3
port VREG m3 [expr {$xr-0.15}] 5.0 [expr {$xr+0.15}] 5.3
port VDD m1 [expr {$xdn-5.0}] [expr {$yI+3.56}] [expr {$xdn-4.7}] [expr {$yI+4.0}]
port VREF m4 $vx0 [expr {$TY(VREF)-0.15}] [expr {$vx0+0.3}] [expr {$TY(VREF)+0.15}]
port EN m4 $vx0 [expr {$TY(EN)-0.15}] [expr {$vx0+0.3}] [expr {$TY(EN)+0.15}]
port COUT m3 [expr {$xu+8.2}] -5.55 [expr {$xu+8.5}] -5.25
select top cell
save core
gds write $out
quit -noprompt
