* sertel: the whole SERTEL temperature sensor, the level above the analog blocks.
* The analog blocks (clkin, rdll, tapmux, pi, rcell, core, cpath) are cells whose netlists signoff supplies; a deck
* includes them, spice/ctrl.spice (the co-simulated controller with its bridges) and this file.
* D path: CLK -> clkin (stage D) -> rdll taps -> tapmux -> pi -> D.
* C path: CLK -> clkin (stage C) -> rcell (a copy of the DLL's first cell, R13) -> core (level shift, sensing line,
* tap mux, level shift) -> cpath -> C. The D path's TAP0 comes after the DLL's first cell, so code 0 is the line's zero.
* bbpd_m (in cpath) samples C on D's edge and tells the controller which came first (EARLY).
* No bridge or ideal element sits between analog blocks; the controller's bridges feed each block's own gates, which
* make every complement on VDD (R18, R23). VREG_EN (EN registered) starts the regulator and, low, stops the clock at
* clkin's input and parks the DLL (R22).
.subckt sertel VDD VSS CLK VREF RST_N EN TRIM M_IN0 M_IN1 M_IN2 M_IN3 M_IN4 NC_IN0 NC_IN1 NC_IN2 NC_IN3 NC_IN4 NC_IN5 NC_IN6 NC_IN7 NC_IN8 NC_IN9 NC_IN10 NC_IN11 NC_IN12 LOAD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE_VALID AVG0 AVG1 AVG2 AVG3 AVG4 AVG5 AVG6 AVG7 AVG8 AVG9 AVG10 AVG11 AVG12 AVG_VALID M0 M1 M2 M3 M4 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 NC8 NC9 NC10 NC11 NC12 LOCKED LOCK_FAIL
XCLK CLK VREG_EN CKD CKC VDD VSS clkin
XDLL CKD DLL_RST VREG_EN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VCTRL VPB BBPD WIN FINE VDD VSS rdll
XMUX TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 SE0 SE1 SE2 SE3 SE4 SE5 SE6 SE7 SE8 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 VCTRL VPB EV OD VDD VSS tapmux
XPI EV OD W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 D VDD VSS pi
XRC CKC CKR VCTRL VPB VDD VSS rcell
XCORE CKR VREF VREG_EN MS6 MS7 MS8 MS9 MS10 MS11 COUT VREG VDD VSS core
XCP COUT D DTHB0 DTHB1 DLL_RST VCTRL VPB EARLY VDD VSS cpath
XCTRL CLK RST_N EN TRIM M_IN0 M_IN1 M_IN2 M_IN3 M_IN4 NC_IN0 NC_IN1 NC_IN2 NC_IN3 NC_IN4 NC_IN5 NC_IN6 NC_IN7 NC_IN8 NC_IN9 NC_IN10 NC_IN11 NC_IN12 LOAD EARLY BBPD WIN FINE VREG_EN DLL_RST SE0 SE1 SE2 SE3 SE4 SE5 SE6 SE7 SE8 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 MS6 MS7 MS8 MS9 MS10 MS11 DTHB0 DTHB1 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE_VALID AVG0 AVG1 AVG2 AVG3 AVG4 AVG5 AVG6 AVG7 AVG8 AVG9 AVG10 AVG11 AVG12 AVG_VALID M0 M1 M2 M3 M4 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 NC8 NC9 NC10 NC11 NC12 LOCKED LOCK_FAIL ctrl
.ends sertel
