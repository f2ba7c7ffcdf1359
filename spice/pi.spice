* pi: the 32-unit phase interpolator of the D path and its output buffer.
* Unit i takes the odd-mux edge OD when Wi = 1, else the even-mux edge EV (thermometer weights from the
* controller). The summed node X is a weighted mix of the two ramps; obuf (dither loads parked off) gives D.
* Each unit is its own instance: mismatch is drawn per unit, as the interpolator's INL budget needs.
* The controller's select Wi enters through the block's own kit gates on VDD (R18): a sg13g2_inv_1 gives the unit's
* WB, a second one its W, so the enables' high level, which sets the unit current with the long enable devices,
* follows VDD as the controller's own cells would; the bridge drives only these two small gates.
* Estimated wire loads (kit cparasitic) until a layout exists: 20 fF on each of EV, OD and X (rails along the 32
* units, about 150 um), 5 fF on D to bbpd_m; the C path carries the same on its matching nets.
.include ../build/xschem/pi_unit.spice
.include ../build/xschem/obuf.spice
.subckt pi EV OD W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 D VDD VSS
XGB0 WBI0 W0 VDD VSS sg13g2_inv_1
XGW0 WI0 WBI0 VDD VSS sg13g2_inv_1
XU0 EV OD WI0 WBI0 X VDD VSS pi_unit
XGB1 WBI1 W1 VDD VSS sg13g2_inv_1
XGW1 WI1 WBI1 VDD VSS sg13g2_inv_1
XU1 EV OD WI1 WBI1 X VDD VSS pi_unit
XGB2 WBI2 W2 VDD VSS sg13g2_inv_1
XGW2 WI2 WBI2 VDD VSS sg13g2_inv_1
XU2 EV OD WI2 WBI2 X VDD VSS pi_unit
XGB3 WBI3 W3 VDD VSS sg13g2_inv_1
XGW3 WI3 WBI3 VDD VSS sg13g2_inv_1
XU3 EV OD WI3 WBI3 X VDD VSS pi_unit
XGB4 WBI4 W4 VDD VSS sg13g2_inv_1
XGW4 WI4 WBI4 VDD VSS sg13g2_inv_1
XU4 EV OD WI4 WBI4 X VDD VSS pi_unit
XGB5 WBI5 W5 VDD VSS sg13g2_inv_1
XGW5 WI5 WBI5 VDD VSS sg13g2_inv_1
XU5 EV OD WI5 WBI5 X VDD VSS pi_unit
XGB6 WBI6 W6 VDD VSS sg13g2_inv_1
XGW6 WI6 WBI6 VDD VSS sg13g2_inv_1
XU6 EV OD WI6 WBI6 X VDD VSS pi_unit
XGB7 WBI7 W7 VDD VSS sg13g2_inv_1
XGW7 WI7 WBI7 VDD VSS sg13g2_inv_1
XU7 EV OD WI7 WBI7 X VDD VSS pi_unit
XGB8 WBI8 W8 VDD VSS sg13g2_inv_1
XGW8 WI8 WBI8 VDD VSS sg13g2_inv_1
XU8 EV OD WI8 WBI8 X VDD VSS pi_unit
XGB9 WBI9 W9 VDD VSS sg13g2_inv_1
XGW9 WI9 WBI9 VDD VSS sg13g2_inv_1
XU9 EV OD WI9 WBI9 X VDD VSS pi_unit
XGB10 WBI10 W10 VDD VSS sg13g2_inv_1
XGW10 WI10 WBI10 VDD VSS sg13g2_inv_1
XU10 EV OD WI10 WBI10 X VDD VSS pi_unit
XGB11 WBI11 W11 VDD VSS sg13g2_inv_1
XGW11 WI11 WBI11 VDD VSS sg13g2_inv_1
XU11 EV OD WI11 WBI11 X VDD VSS pi_unit
XGB12 WBI12 W12 VDD VSS sg13g2_inv_1
XGW12 WI12 WBI12 VDD VSS sg13g2_inv_1
XU12 EV OD WI12 WBI12 X VDD VSS pi_unit
XGB13 WBI13 W13 VDD VSS sg13g2_inv_1
XGW13 WI13 WBI13 VDD VSS sg13g2_inv_1
XU13 EV OD WI13 WBI13 X VDD VSS pi_unit
XGB14 WBI14 W14 VDD VSS sg13g2_inv_1
XGW14 WI14 WBI14 VDD VSS sg13g2_inv_1
XU14 EV OD WI14 WBI14 X VDD VSS pi_unit
XGB15 WBI15 W15 VDD VSS sg13g2_inv_1
XGW15 WI15 WBI15 VDD VSS sg13g2_inv_1
XU15 EV OD WI15 WBI15 X VDD VSS pi_unit
XGB16 WBI16 W16 VDD VSS sg13g2_inv_1
XGW16 WI16 WBI16 VDD VSS sg13g2_inv_1
XU16 EV OD WI16 WBI16 X VDD VSS pi_unit
XGB17 WBI17 W17 VDD VSS sg13g2_inv_1
XGW17 WI17 WBI17 VDD VSS sg13g2_inv_1
XU17 EV OD WI17 WBI17 X VDD VSS pi_unit
XGB18 WBI18 W18 VDD VSS sg13g2_inv_1
XGW18 WI18 WBI18 VDD VSS sg13g2_inv_1
XU18 EV OD WI18 WBI18 X VDD VSS pi_unit
XGB19 WBI19 W19 VDD VSS sg13g2_inv_1
XGW19 WI19 WBI19 VDD VSS sg13g2_inv_1
XU19 EV OD WI19 WBI19 X VDD VSS pi_unit
XGB20 WBI20 W20 VDD VSS sg13g2_inv_1
XGW20 WI20 WBI20 VDD VSS sg13g2_inv_1
XU20 EV OD WI20 WBI20 X VDD VSS pi_unit
XGB21 WBI21 W21 VDD VSS sg13g2_inv_1
XGW21 WI21 WBI21 VDD VSS sg13g2_inv_1
XU21 EV OD WI21 WBI21 X VDD VSS pi_unit
XGB22 WBI22 W22 VDD VSS sg13g2_inv_1
XGW22 WI22 WBI22 VDD VSS sg13g2_inv_1
XU22 EV OD WI22 WBI22 X VDD VSS pi_unit
XGB23 WBI23 W23 VDD VSS sg13g2_inv_1
XGW23 WI23 WBI23 VDD VSS sg13g2_inv_1
XU23 EV OD WI23 WBI23 X VDD VSS pi_unit
XGB24 WBI24 W24 VDD VSS sg13g2_inv_1
XGW24 WI24 WBI24 VDD VSS sg13g2_inv_1
XU24 EV OD WI24 WBI24 X VDD VSS pi_unit
XGB25 WBI25 W25 VDD VSS sg13g2_inv_1
XGW25 WI25 WBI25 VDD VSS sg13g2_inv_1
XU25 EV OD WI25 WBI25 X VDD VSS pi_unit
XGB26 WBI26 W26 VDD VSS sg13g2_inv_1
XGW26 WI26 WBI26 VDD VSS sg13g2_inv_1
XU26 EV OD WI26 WBI26 X VDD VSS pi_unit
XGB27 WBI27 W27 VDD VSS sg13g2_inv_1
XGW27 WI27 WBI27 VDD VSS sg13g2_inv_1
XU27 EV OD WI27 WBI27 X VDD VSS pi_unit
XGB28 WBI28 W28 VDD VSS sg13g2_inv_1
XGW28 WI28 WBI28 VDD VSS sg13g2_inv_1
XU28 EV OD WI28 WBI28 X VDD VSS pi_unit
XGB29 WBI29 W29 VDD VSS sg13g2_inv_1
XGW29 WI29 WBI29 VDD VSS sg13g2_inv_1
XU29 EV OD WI29 WBI29 X VDD VSS pi_unit
XGB30 WBI30 W30 VDD VSS sg13g2_inv_1
XGW30 WI30 WBI30 VDD VSS sg13g2_inv_1
XU30 EV OD WI30 WBI30 X VDD VSS pi_unit
XGB31 WBI31 W31 VDD VSS sg13g2_inv_1
XGW31 WI31 WBI31 VDD VSS sg13g2_inv_1
XU31 EV OD WI31 WBI31 X VDD VSS pi_unit
XWE EV VSS cparasitic c=20f
XWD OD VSS cparasitic c=20f
XWX X VSS cparasitic c=20f
* the D path's copy of the C path's dither stage: the same kit buffers on obuf's load lines, their inputs parked
* high (no dither)
XDB0 L0 VDD VDD VSS sg13g2_buf_1
XDB1 L1 VDD VDD VSS sg13g2_buf_1
XOB X L0 L1 D VDD VSS obuf
XWO D VSS cparasitic c=5f
.ends pi
