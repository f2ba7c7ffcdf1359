* pi: the phase interpolator of the D path, 32 steps from ten segments, and its output buffer.
* Segment i takes the odd-mux edge OD when Wi = 1, else the even-mux edge EV. XU0-XU6 have weight 4 (pi_unit4),
* XU7 and XU8 weight 1 (pi_unit), XU9 weight 2 (pi_unit2): 32 of pi_unit's units in all. The controller's map for
* c units on the OD side: a = min(c/4, 7), Wi = (i < a) for i = 0..6, and b = c - 4a from the small segments
* (1: W7; 2: W7, W8; 3: W7, W9; 4: W7, W8, W9). The summed node X is a weighted mix of the two ramps; obuf gives D.
* Each segment is its own instance, so mismatch is drawn per segment (R6).
* The controller's select Wi enters through the block's own kit gates on VDD (R18): a sg13g2_inv_1 gives the
* segment's WB, a second one its W, so the enables' high level, which sets the segment's current with the long
* enable devices, follows VDD as the controller's own cells would; the bridge drives only these two small gates.
* Estimated wire loads (kit cparasitic) until a layout exists: 20 fF on each of EV, OD and X (rails along the
* segments, about 150 um), 5 fF on D to bbpd_m; the C path carries the same on its matching nets.
.include ../build/xschem/pi_unit.spice
.include ../build/xschem/pi_unit2.spice
.include ../build/xschem/pi_unit4.spice
.include ../build/xschem/obuf.spice
.subckt pi EV OD W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 D VDD VSS
XGB0 WBI0 W0 VDD VSS sg13g2_inv_1
XGW0 WI0 WBI0 VDD VSS sg13g2_inv_1
XU0 EV OD WI0 WBI0 X VDD VSS pi_unit4
XGB1 WBI1 W1 VDD VSS sg13g2_inv_1
XGW1 WI1 WBI1 VDD VSS sg13g2_inv_1
XU1 EV OD WI1 WBI1 X VDD VSS pi_unit4
XGB2 WBI2 W2 VDD VSS sg13g2_inv_1
XGW2 WI2 WBI2 VDD VSS sg13g2_inv_1
XU2 EV OD WI2 WBI2 X VDD VSS pi_unit4
XGB3 WBI3 W3 VDD VSS sg13g2_inv_1
XGW3 WI3 WBI3 VDD VSS sg13g2_inv_1
XU3 EV OD WI3 WBI3 X VDD VSS pi_unit4
XGB4 WBI4 W4 VDD VSS sg13g2_inv_1
XGW4 WI4 WBI4 VDD VSS sg13g2_inv_1
XU4 EV OD WI4 WBI4 X VDD VSS pi_unit4
XGB5 WBI5 W5 VDD VSS sg13g2_inv_1
XGW5 WI5 WBI5 VDD VSS sg13g2_inv_1
XU5 EV OD WI5 WBI5 X VDD VSS pi_unit4
XGB6 WBI6 W6 VDD VSS sg13g2_inv_1
XGW6 WI6 WBI6 VDD VSS sg13g2_inv_1
XU6 EV OD WI6 WBI6 X VDD VSS pi_unit4
XGB7 WBI7 W7 VDD VSS sg13g2_inv_1
XGW7 WI7 WBI7 VDD VSS sg13g2_inv_1
XU7 EV OD WI7 WBI7 X VDD VSS pi_unit
XGB8 WBI8 W8 VDD VSS sg13g2_inv_1
XGW8 WI8 WBI8 VDD VSS sg13g2_inv_1
XU8 EV OD WI8 WBI8 X VDD VSS pi_unit
XGB9 WBI9 W9 VDD VSS sg13g2_inv_1
XGW9 WI9 WBI9 VDD VSS sg13g2_inv_1
XU9 EV OD WI9 WBI9 X VDD VSS pi_unit2
XWE EV VSS cparasitic c=20f
XWD OD VSS cparasitic c=20f
XWX X VSS cparasitic c=20f
* the D path's copy of the C path's dither stage: obuf's two load lines parked high (no dither) by one kit buffer
* of the C path's kind (the C path has one on each line; one here keeps pi within 130 MOSFETs)
XDB LP VDD VDD VSS sg13g2_buf_1
XOB X LP LP D VDD VSS obuf
XWO D VSS cparasitic c=5f
.ends pi
