* pi: the 32-unit phase interpolator of the D path and its output buffer.
* Unit i takes the odd-mux edge OD when Wi = 1, else the even-mux edge EV (thermometer weights from the
* controller). The summed node X is a weighted mix of the two ramps; obuf (dither loads parked off) gives D.
* Each unit is its own instance: mismatch is drawn per unit, as the interpolator's INL budget needs.
* Estimated wire loads (kit cparasitic) until a layout exists: 20 fF on each of EV, OD and X (rails along the 32
* units, about 150 um), 5 fF on D to bbpd_m; the C path carries the same on its matching nets.
.include ../build/xschem/pi_unit.spice
.include ../build/xschem/obuf.spice
.subckt pi EV OD W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 WB0 WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15 WB16 WB17 WB18 WB19 WB20 WB21 WB22 WB23 WB24 WB25 WB26 WB27 WB28 WB29 WB30 WB31 D VDD VSS
XU0 EV OD W0 WB0 X VDD VSS pi_unit
XU1 EV OD W1 WB1 X VDD VSS pi_unit
XU2 EV OD W2 WB2 X VDD VSS pi_unit
XU3 EV OD W3 WB3 X VDD VSS pi_unit
XU4 EV OD W4 WB4 X VDD VSS pi_unit
XU5 EV OD W5 WB5 X VDD VSS pi_unit
XU6 EV OD W6 WB6 X VDD VSS pi_unit
XU7 EV OD W7 WB7 X VDD VSS pi_unit
XU8 EV OD W8 WB8 X VDD VSS pi_unit
XU9 EV OD W9 WB9 X VDD VSS pi_unit
XU10 EV OD W10 WB10 X VDD VSS pi_unit
XU11 EV OD W11 WB11 X VDD VSS pi_unit
XU12 EV OD W12 WB12 X VDD VSS pi_unit
XU13 EV OD W13 WB13 X VDD VSS pi_unit
XU14 EV OD W14 WB14 X VDD VSS pi_unit
XU15 EV OD W15 WB15 X VDD VSS pi_unit
XU16 EV OD W16 WB16 X VDD VSS pi_unit
XU17 EV OD W17 WB17 X VDD VSS pi_unit
XU18 EV OD W18 WB18 X VDD VSS pi_unit
XU19 EV OD W19 WB19 X VDD VSS pi_unit
XU20 EV OD W20 WB20 X VDD VSS pi_unit
XU21 EV OD W21 WB21 X VDD VSS pi_unit
XU22 EV OD W22 WB22 X VDD VSS pi_unit
XU23 EV OD W23 WB23 X VDD VSS pi_unit
XU24 EV OD W24 WB24 X VDD VSS pi_unit
XU25 EV OD W25 WB25 X VDD VSS pi_unit
XU26 EV OD W26 WB26 X VDD VSS pi_unit
XU27 EV OD W27 WB27 X VDD VSS pi_unit
XU28 EV OD W28 WB28 X VDD VSS pi_unit
XU29 EV OD W29 WB29 X VDD VSS pi_unit
XU30 EV OD W30 WB30 X VDD VSS pi_unit
XU31 EV OD W31 WB31 X VDD VSS pi_unit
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
