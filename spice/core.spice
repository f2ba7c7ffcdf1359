* core: the drawn core of SERTEL -- regulator, level shifters, 24-cell sensing line with its dummy, 24:1 tap mux.
* CKC rising -> COUT rising after the selected number of cells (MSk high picks the output of cell k).
* Wire loads are estimates (kit cparasitic) until the layout is extracted: 3 fF on each tap wire to the mux,
* 20 fF on the mux bus (24 cells at about 10 um pitch), 10 fF on VREG's line rail is inside the output cap's margin.
.include ../build/xschem/vreg.spice
.include ../build/xschem/lvl_dn.spice
.include ../build/xschem/scell.spice
.include ../build/xschem/tg.spice
.include ../build/xschem/lvl_up.spice

.subckt core CKC VREF EN MS1 MS2 MS3 MS4 MS5 MS6 MS7 MS8 MS9 MS10 MS11 MS12 MS13 MS14 MS15 MS16 MS17 MS18 MS19 MS20 MS21 MS22 MS23 MS24 MSB1 MSB2 MSB3 MSB4 MSB5 MSB6 MSB7 MSB8 MSB9 MSB10 MSB11 MSB12 MSB13 MSB14 MSB15 MSB16 MSB17 MSB18 MSB19 MSB20 MSB21 MSB22 MSB23 MSB24 COUT VREG VDD VSS
* regulator: its feedback input FB is VREG itself here (the vreg bench breaks it there)
xvreg VREF VREG EN VREG VDD VSS vreg
* clock into the VREG domain (non-inverting; its last inverter replicates a sensing inverter)
xdn CKC T0 VREG VSS lvl_dn
* sensing line: 24 equal cells, tap k = output of cell k
xc1 T0 T1 VREG VSS scell
xc2 T1 T2 VREG VSS scell
xc3 T2 T3 VREG VSS scell
xc4 T3 T4 VREG VSS scell
xc5 T4 T5 VREG VSS scell
xc6 T5 T6 VREG VSS scell
xc7 T6 T7 VREG VSS scell
xc8 T7 T8 VREG VSS scell
xc9 T8 T9 VREG VSS scell
xc10 T9 T10 VREG VSS scell
xc11 T10 T11 VREG VSS scell
xc12 T11 T12 VREG VSS scell
xc13 T12 T13 VREG VSS scell
xc14 T13 T14 VREG VSS scell
xc15 T14 T15 VREG VSS scell
xc16 T15 T16 VREG VSS scell
xc17 T16 T17 VREG VSS scell
xc18 T17 T18 VREG VSS scell
xc19 T18 T19 VREG VSS scell
xc20 T19 T20 VREG VSS scell
xc21 T20 T21 VREG VSS scell
xc22 T21 T22 VREG VSS scell
xc23 T22 T23 VREG VSS scell
xc24 T23 T24 VREG VSS scell
* dummy cell after cell 24, so that cell 24 drives the same load as every other cell
xcd T24 TD VREG VSS scell
* 24:1 mux of the kit's tg leaf on one bus; PMOS wells on VREG with the line; gates driven at VDD level
xm1 T1 MUXO MS1 MSB1 VREG VSS tg
xm2 T2 MUXO MS2 MSB2 VREG VSS tg
xm3 T3 MUXO MS3 MSB3 VREG VSS tg
xm4 T4 MUXO MS4 MSB4 VREG VSS tg
xm5 T5 MUXO MS5 MSB5 VREG VSS tg
xm6 T6 MUXO MS6 MSB6 VREG VSS tg
xm7 T7 MUXO MS7 MSB7 VREG VSS tg
xm8 T8 MUXO MS8 MSB8 VREG VSS tg
xm9 T9 MUXO MS9 MSB9 VREG VSS tg
xm10 T10 MUXO MS10 MSB10 VREG VSS tg
xm11 T11 MUXO MS11 MSB11 VREG VSS tg
xm12 T12 MUXO MS12 MSB12 VREG VSS tg
xm13 T13 MUXO MS13 MSB13 VREG VSS tg
xm14 T14 MUXO MS14 MSB14 VREG VSS tg
xm15 T15 MUXO MS15 MSB15 VREG VSS tg
xm16 T16 MUXO MS16 MSB16 VREG VSS tg
xm17 T17 MUXO MS17 MSB17 VREG VSS tg
xm18 T18 MUXO MS18 MSB18 VREG VSS tg
xm19 T19 MUXO MS19 MSB19 VREG VSS tg
xm20 T20 MUXO MS20 MSB20 VREG VSS tg
xm21 T21 MUXO MS21 MSB21 VREG VSS tg
xm22 T22 MUXO MS22 MSB22 VREG VSS tg
xm23 T23 MUXO MS23 MSB23 VREG VSS tg
xm24 T24 MUXO MS24 MSB24 VREG VSS tg
* back to VDD level (non-inverting)
xup MUXO COUT VREG VDD VSS lvl_up
* estimated wire loads
xw1 T1 VSS cparasitic c=3f
xw2 T2 VSS cparasitic c=3f
xw3 T3 VSS cparasitic c=3f
xw4 T4 VSS cparasitic c=3f
xw5 T5 VSS cparasitic c=3f
xw6 T6 VSS cparasitic c=3f
xw7 T7 VSS cparasitic c=3f
xw8 T8 VSS cparasitic c=3f
xw9 T9 VSS cparasitic c=3f
xw10 T10 VSS cparasitic c=3f
xw11 T11 VSS cparasitic c=3f
xw12 T12 VSS cparasitic c=3f
xw13 T13 VSS cparasitic c=3f
xw14 T14 VSS cparasitic c=3f
xw15 T15 VSS cparasitic c=3f
xw16 T16 VSS cparasitic c=3f
xw17 T17 VSS cparasitic c=3f
xw18 T18 VSS cparasitic c=3f
xw19 T19 VSS cparasitic c=3f
xw20 T20 VSS cparasitic c=3f
xw21 T21 VSS cparasitic c=3f
xw22 T22 VSS cparasitic c=3f
xw23 T23 VSS cparasitic c=3f
xw24 T24 VSS cparasitic c=3f
xwmux MUXO VSS cparasitic c=20f
.ends core
