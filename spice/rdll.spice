* rdll: the SERTEL reference DLL. 16 current-starved cells locked to one 10 ns period from TAP0 to TAP16, the
* bbpd_r and win flags, the FAST/COARSE/FINE gear in the TAP0 domain, the charge pump, loop filter and reset.
* Architecture, sections "Blocks and budgets" and "Reference DLL start and lock"; design review R1-R3.
.subckt rdll CKD RST TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VCTRL VPB BBPD WIN FINE VDD VSS
.include ../build/xschem/dcell.spice
.include ../build/xschem/cp.spice

* Line. Each dcell passes its edge to the next through OUT and drives its tap through its own two-inverter buffer,
* so the load on a tap (a selected mux node, a flop) does not slow the line. XL0 is the first stage, equal to the
* cells, so TAP0 has the same edge and drive as every other tap. XL17 gives cell 16 the same OUT load as the others
* (its outputs are left open).
XL0 CKD O0 TAP0 VCTRL VPB VDD VSS dcell
XL1 O0 O1 TAP1 VCTRL VPB VDD VSS dcell
XL2 O1 O2 TAP2 VCTRL VPB VDD VSS dcell
XL3 O2 O3 TAP3 VCTRL VPB VDD VSS dcell
XL4 O3 O4 TAP4 VCTRL VPB VDD VSS dcell
XL5 O4 O5 TAP5 VCTRL VPB VDD VSS dcell
XL6 O5 O6 TAP6 VCTRL VPB VDD VSS dcell
XL7 O6 O7 TAP7 VCTRL VPB VDD VSS dcell
XL8 O7 O8 TAP8 VCTRL VPB VDD VSS dcell
XL9 O8 O9 TAP9 VCTRL VPB VDD VSS dcell
XL10 O9 O10 TAP10 VCTRL VPB VDD VSS dcell
XL11 O10 O11 TAP11 VCTRL VPB VDD VSS dcell
XL12 O11 O12 TAP12 VCTRL VPB VDD VSS dcell
XL13 O12 O13 TAP13 VCTRL VPB VDD VSS dcell
XL14 O13 O14 TAP14 VCTRL VPB VDD VSS dcell
XL15 O14 O15 TAP15 VCTRL VPB VDD VSS dcell
XL16 O15 O16 TAP16 VCTRL VPB VDD VSS dcell
XL17 O16 O17 T17 VCTRL VPB VDD VSS dcell

* Flop clock: TAP0 through two inverters to the six flops. TAP12 and TAP16 go straight to the D pins: the clock
* path's delay then about cancels the flop's setup time, so bbpd_r changes within 10 ps of TAP16 = TAP0 + T (tt).
XQ0 CK1 TAP0 VDD VSS sg13g2_inv_1
XQCK CLK CK1 VDD VSS sg13g2_inv_2

* Reset: RST high clears the start count (RSTB low) and lifts VCTRL to VDD - Vt (minimum delay) in cp.
XRI RSTB RST VDD VSS sg13g2_inv_1
* Start count (Gray, saturating): AB = 00, 01, 11, 10 and stays; DONE = A & !B after the third TAP0 edge.
* The flags and gear flops are held cleared until then: the first sample taken is the fourth edge's, the gear acts
* on it at the fifth, and the pump stays off through the first three cycles.
XOA AD A B VDD VSS sg13g2_or2_1
XFA A AN CLK AD RSTB VDD VSS sg13g2_dfrbp_1
XFB B BN CLK AN RSTB VDD VSS sg13g2_dfrbp_1
XDN DONE AN B VDD VSS sg13g2_nor2_1
* Flags: bbpd_r (TAP0 samples TAP16: 1 for T/2 < D < T) and win (TAP0 samples TAP12: 1 for 2T/3 < D < 4T/3).
XFBB BB BBN CLK TAP16 DONE VDD VSS sg13g2_dfrbp_1
XFW W WN CLK TAP12 DONE VDD VSS sg13g2_dfrbp_1
* Gear: C (COARSE or later) sets on win; F (FINE) sets on win with bbpd_r low. FAST = DONE & !C, COARSE = C & !F;
* in FINE bbpd_r drives the pump directly. Both hold until RST.
XOC CD C W VDD VSS sg13g2_or2_1
XFC C CN CLK CD DONE VDD VSS sg13g2_dfrbp_1
XAF FD W BBN F VDD VSS sg13g2_a21o_1
XFF F FN CLK FD DONE VDD VSS sg13g2_dfrbp_1

* Charge pump, VPB bias, reset switch and loop filter.
XCP VCTRL VPB RST DONE C CN F FN BB BBN VDD VSS cp

* Output gates of the flags (into the controller's bridges).
XOB BBPD BB VDD VSS sg13g2_buf_1
XOW WIN W VDD VSS sg13g2_buf_1
XOF FINE F VDD VSS sg13g2_buf_1
.ends rdll
