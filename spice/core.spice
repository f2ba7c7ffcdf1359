* core: the drawn core of SERTEL -- regulator, level shifters, 24-cell sensing line, and a tap mux on the taps
* that the trim can reach (MS6..MS11).
* CKC rising -> COUT rising after the selected number of cells (MSk high picks the tap of cell k, k = 6..11).
* The trim (the last tap whose CKC-to-COUT delay lies below 6.0 ns at 30 C) lands on taps 7..10 over the five
* corners; the mux adds one tap on each side for mismatch. Every muxed tap lies within T/2 of the 6 ns reference at
* every corner (the core bench prints each tap's delay).
* Power: the edge runs through cells 1..12 (cell 12 is the dummy that loads cell 11 like every other cell);
* cells 13..24 exist (one row at one pitch for the layout) and hold still, their input tied to VSS.
* With no tap selected the mux bus MUXO is held low by lvl_up's weak pull-down, so COUT is low, never floating.
* No wire loads here: the core is drawn (layout/core.tcl), LVS compares this netlist with it, and signoff/core.toml
* simulates its extraction. (The estimates it replaced were 3 fF on each muxed tap wire and 12 fF on the mux bus.)
* Devices: vreg 22 MOS (one the gate capacitor), lvl_dn 2, 24 scells x 6, 6 tg x 2, 12 select inverters x 2, lvl_up 5: 209 MOS; 51 cmim,
* 3 kit resistors.
.include ../build/xschem/vreg.spice
.include ../build/xschem/lvl_dn.spice
.include ../build/xschem/scell.spice
.include ../build/xschem/tg.spice
.include ../build/xschem/lvl_up.spice

.subckt core CKC VREF EN MS6 MS7 MS8 MS9 MS10 MS11 COUT VREG VDD VSS
* regulator: VREG follows VREF; its feedback input FB is VREG itself here (the vreg bench breaks the loop there)
xvreg VREF VREG EN VREG VDD VSS vreg
* clock into the VREG domain: one inverter, a replica of a sensing inverter (T0 is CKC inverted)
xdn CKC T0 VREG VSS lvl_dn
* sensing line: Tk is the edge after k cells, Pk its buffered (inverted) copy for the mux
xc1 T0 T1 P1 VREG VSS scell
xc2 T1 T2 P2 VREG VSS scell
xc3 T2 T3 P3 VREG VSS scell
xc4 T3 T4 P4 VREG VSS scell
xc5 T4 T5 P5 VREG VSS scell
xc6 T5 T6 P6 VREG VSS scell
xc7 T6 T7 P7 VREG VSS scell
xc8 T7 T8 P8 VREG VSS scell
xc9 T8 T9 P9 VREG VSS scell
xc10 T9 T10 P10 VREG VSS scell
xc11 T10 T11 P11 VREG VSS scell
* cell 12: the dummy, which loads cell 11 like every other cell; its tap is not muxed
xc12 T11 T12 P12 VREG VSS scell
* cells 13..24: held still (input on VSS), the edge stops after the dummy
xc13 VSS T13 P13 VREG VSS scell
xc14 VSS T14 P14 VREG VSS scell
xc15 VSS T15 P15 VREG VSS scell
xc16 VSS T16 P16 VREG VSS scell
xc17 VSS T17 P17 VREG VSS scell
xc18 VSS T18 P18 VREG VSS scell
xc19 VSS T19 P19 VREG VSS scell
xc20 VSS T20 P20 VREG VSS scell
xc21 VSS T21 P21 VREG VSS scell
xc22 VSS T22 P22 VREG VSS scell
xc23 VSS T23 P23 VREG VSS scell
xc24 VSS T24 P24 VREG VSS scell
* mux selects: each through two kit inverters on VDD, for its complement and its true level (R23); inv_1, since
* each drives one tg gate
xgb6 MSB6 MS6 VDD VSS sg13g2_inv_1
xgt6 MST6 MSB6 VDD VSS sg13g2_inv_1
xgb7 MSB7 MS7 VDD VSS sg13g2_inv_1
xgt7 MST7 MSB7 VDD VSS sg13g2_inv_1
xgb8 MSB8 MS8 VDD VSS sg13g2_inv_1
xgt8 MST8 MSB8 VDD VSS sg13g2_inv_1
xgb9 MSB9 MS9 VDD VSS sg13g2_inv_1
xgt9 MST9 MSB9 VDD VSS sg13g2_inv_1
xgb10 MSB10 MS10 VDD VSS sg13g2_inv_1
xgt10 MST10 MSB10 VDD VSS sg13g2_inv_1
xgb11 MSB11 MS11 VDD VSS sg13g2_inv_1
xgt11 MST11 MSB11 VDD VSS sg13g2_inv_1
* tap mux: the kit's tg leaf on one bus, on taps 6..11 only; PMOS wells on VREG with the line; gates driven at VDD level
xm6 P6 MUXO MST6 MSB6 VREG VSS tg
xm7 P7 MUXO MST7 MSB7 VREG VSS tg
xm8 P8 MUXO MST8 MSB8 VREG VSS tg
xm9 P9 MUXO MST9 MSB9 VREG VSS tg
xm10 P10 MUXO MST10 MSB10 VREG VSS tg
xm11 P11 MUXO MST11 MSB11 VREG VSS tg
* back to VDD level (non-inverting): COUT rises with CKC; holds MUXO low while no tap is selected
xup MUXO COUT VREG VDD VSS lvl_up
.ends core
