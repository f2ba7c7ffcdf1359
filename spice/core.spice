* core: the drawn core of SERTEL -- regulator, level shifters, 24-cell sensing line with its dummy, 24:1 tap mux.
* CKC rising -> COUT rising after the selected number of cells (MSk high picks the tap of cell k).
* Wire loads are estimates (kit cparasitic) until the layout is extracted: 3 fF on each tap wire to the mux
* and 20 fF on the mux bus (24 cells at about 10 um pitch).
* Devices: vreg 21 MOS, lvl_dn 2, 25 scells x 6, 24 tg x 2, lvl_up 4: 225 MOS; 53 cmim, 3 kit resistors.
.include ../build/xschem/vreg.spice
.include ../build/xschem/lvl_dn.spice
.include ../build/xschem/scell.spice
.include ../build/xschem/tg.spice
.include ../build/xschem/lvl_up.spice

.subckt core CKC VREF EN MS1 MS2 MS3 MS4 MS5 MS6 MS7 MS8 MS9 MS10 MS11 MS12 MS13 MS14 MS15 MS16 MS17 MS18 MS19 MS20 MS21 MS22 MS23 MS24 MSB1 MSB2 MSB3 MSB4 MSB5 MSB6 MSB7 MSB8 MSB9 MSB10 MSB11 MSB12 MSB13 MSB14 MSB15 MSB16 MSB17 MSB18 MSB19 MSB20 MSB21 MSB22 MSB23 MSB24 COUT VREG VDD VSS
* regulator: VREG follows VREF; its feedback input FB is VREG itself here (the vreg bench breaks the loop there)
xvreg VREF VREG EN VREG VDD VSS vreg
* clock into the VREG domain: one inverter, a replica of a sensing inverter (T0 is CKC inverted)
xdn CKC T0 VREG VSS lvl_dn
* sensing line: 24 equal cells; Tk is the edge after k cells, Pk its buffered (inverted) copy for the mux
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
xc12 T11 T12 P12 VREG VSS scell
xc13 T12 T13 P13 VREG VSS scell
xc14 T13 T14 P14 VREG VSS scell
xc15 T14 T15 P15 VREG VSS scell
xc16 T15 T16 P16 VREG VSS scell
xc17 T16 T17 P17 VREG VSS scell
xc18 T17 T18 P18 VREG VSS scell
xc19 T18 T19 P19 VREG VSS scell
xc20 T19 T20 P20 VREG VSS scell
xc21 T20 T21 P21 VREG VSS scell
xc22 T21 T22 P22 VREG VSS scell
xc23 T22 T23 P23 VREG VSS scell
xc24 T23 T24 P24 VREG VSS scell
* dummy cell after cell 24, so that cell 24 drives the same load as every other cell (its tap is unused)
xcd T24 TD PD VREG VSS scell
* 24:1 mux of the kit's tg leaf on one bus; PMOS wells on VREG with the line; gates driven at VDD level
xm1 P1 MUXO MS1 MSB1 VREG VSS tg
xm2 P2 MUXO MS2 MSB2 VREG VSS tg
xm3 P3 MUXO MS3 MSB3 VREG VSS tg
xm4 P4 MUXO MS4 MSB4 VREG VSS tg
xm5 P5 MUXO MS5 MSB5 VREG VSS tg
xm6 P6 MUXO MS6 MSB6 VREG VSS tg
xm7 P7 MUXO MS7 MSB7 VREG VSS tg
xm8 P8 MUXO MS8 MSB8 VREG VSS tg
xm9 P9 MUXO MS9 MSB9 VREG VSS tg
xm10 P10 MUXO MS10 MSB10 VREG VSS tg
xm11 P11 MUXO MS11 MSB11 VREG VSS tg
xm12 P12 MUXO MS12 MSB12 VREG VSS tg
xm13 P13 MUXO MS13 MSB13 VREG VSS tg
xm14 P14 MUXO MS14 MSB14 VREG VSS tg
xm15 P15 MUXO MS15 MSB15 VREG VSS tg
xm16 P16 MUXO MS16 MSB16 VREG VSS tg
xm17 P17 MUXO MS17 MSB17 VREG VSS tg
xm18 P18 MUXO MS18 MSB18 VREG VSS tg
xm19 P19 MUXO MS19 MSB19 VREG VSS tg
xm20 P20 MUXO MS20 MSB20 VREG VSS tg
xm21 P21 MUXO MS21 MSB21 VREG VSS tg
xm22 P22 MUXO MS22 MSB22 VREG VSS tg
xm23 P23 MUXO MS23 MSB23 VREG VSS tg
xm24 P24 MUXO MS24 MSB24 VREG VSS tg
* back to VDD level (non-inverting): COUT rises with CKC
xup MUXO COUT VREG VDD VSS lvl_up
* estimated wire loads
xw1 P1 VSS cparasitic c=3f
xw2 P2 VSS cparasitic c=3f
xw3 P3 VSS cparasitic c=3f
xw4 P4 VSS cparasitic c=3f
xw5 P5 VSS cparasitic c=3f
xw6 P6 VSS cparasitic c=3f
xw7 P7 VSS cparasitic c=3f
xw8 P8 VSS cparasitic c=3f
xw9 P9 VSS cparasitic c=3f
xw10 P10 VSS cparasitic c=3f
xw11 P11 VSS cparasitic c=3f
xw12 P12 VSS cparasitic c=3f
xw13 P13 VSS cparasitic c=3f
xw14 P14 VSS cparasitic c=3f
xw15 P15 VSS cparasitic c=3f
xw16 P16 VSS cparasitic c=3f
xw17 P17 VSS cparasitic c=3f
xw18 P18 VSS cparasitic c=3f
xw19 P19 VSS cparasitic c=3f
xw20 P20 VSS cparasitic c=3f
xw21 P21 VSS cparasitic c=3f
xw22 P22 VSS cparasitic c=3f
xw23 P23 VSS cparasitic c=3f
xw24 P24 VSS cparasitic c=3f
xwmux MUXO VSS cparasitic c=20f
.ends core
