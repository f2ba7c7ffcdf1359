* rdll: the SERTEL reference DLL. 16 current-starved cells locked to one 10 ns period from TAP0 to TAP16, the
* bbpd_r and win flags, the FAST/COARSE/FINE gear in the TAP0 domain, the charge pump, loop filter and reset.
* Architecture, sections "Blocks and budgets" and "Reference DLL start and lock".
.subckt rdll CKD RST TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VCTRL VPB BBPD WIN FINE VDD VSS
.include ../build/xschem/dcell.spice
.include ../build/xschem/cp.spice

* Line. XL0 is the first stage, equal to the cells, so TAP0 has the same edge and drive as every other tap;
* XL17 is a dummy that gives TAP16 the same load as TAP1..TAP15 (its output is left open).
XL0 CKD TAP0 VCTRL VPB VDD VSS dcell
XL1 TAP0 TAP1 VCTRL VPB VDD VSS dcell
XL2 TAP1 TAP2 VCTRL VPB VDD VSS dcell
XL3 TAP2 TAP3 VCTRL VPB VDD VSS dcell
XL4 TAP3 TAP4 VCTRL VPB VDD VSS dcell
XL5 TAP4 TAP5 VCTRL VPB VDD VSS dcell
XL6 TAP5 TAP6 VCTRL VPB VDD VSS dcell
XL7 TAP6 TAP7 VCTRL VPB VDD VSS dcell
XL8 TAP7 TAP8 VCTRL VPB VDD VSS dcell
XL9 TAP8 TAP9 VCTRL VPB VDD VSS dcell
XL10 TAP9 TAP10 VCTRL VPB VDD VSS dcell
XL11 TAP10 TAP11 VCTRL VPB VDD VSS dcell
XL12 TAP11 TAP12 VCTRL VPB VDD VSS dcell
XL13 TAP12 TAP13 VCTRL VPB VDD VSS dcell
XL14 TAP13 TAP14 VCTRL VPB VDD VSS dcell
XL15 TAP14 TAP15 VCTRL VPB VDD VSS dcell
XL16 TAP15 TAP16 VCTRL VPB VDD VSS dcell
XL17 TAP16 T17 VCTRL VPB VDD VSS dcell

* Flop-path gates. TAP0, TAP12 and TAP16 each feed one sg13g2_inv_1; every other tap carries an equal inv_1 (output
* open) so that all taps see the same load and the spacing stays even.
XQ0 CK1 TAP0 VDD VSS sg13g2_inv_1
XQ1 NQ1 TAP1 VDD VSS sg13g2_inv_1
XQ2 NQ2 TAP2 VDD VSS sg13g2_inv_1
XQ3 NQ3 TAP3 VDD VSS sg13g2_inv_1
XQ4 NQ4 TAP4 VDD VSS sg13g2_inv_1
XQ5 NQ5 TAP5 VDD VSS sg13g2_inv_1
XQ6 NQ6 TAP6 VDD VSS sg13g2_inv_1
XQ7 NQ7 TAP7 VDD VSS sg13g2_inv_1
XQ8 NQ8 TAP8 VDD VSS sg13g2_inv_1
XQ9 NQ9 TAP9 VDD VSS sg13g2_inv_1
XQ10 NQ10 TAP10 VDD VSS sg13g2_inv_1
XQ11 NQ11 TAP11 VDD VSS sg13g2_inv_1
XQ12 W1 TAP12 VDD VSS sg13g2_inv_1
XQ13 NQ13 TAP13 VDD VSS sg13g2_inv_1
XQ14 NQ14 TAP14 VDD VSS sg13g2_inv_1
XQ15 NQ15 TAP15 VDD VSS sg13g2_inv_1
XQ16 B1 TAP16 VDD VSS sg13g2_inv_1
XQCK CLK CK1 VDD VSS sg13g2_inv_2   ; TAP0 clock driver for the six flops
XQW D12 W1 VDD VSS sg13g2_inv_1      ; TAP12 to the win flop, same depth as the clock
XQB D16 B1 VDD VSS sg13g2_inv_1      ; TAP16 to the bbpd_r flop, same depth as the clock

* Reset: RST high clears the count; RSTB low also pulls VCTRL to VDD (minimum delay) in cp.
XRI RSTB RST VDD VSS sg13g2_inv_1
* Start count (Gray, saturating): AB = 00, 01, 11, 10 and stays; DONE = A & !B after the third TAP0 edge.
* The flags and gear flops are held cleared until then, so the first sample taken is the fourth edge's.
XOA AD A B VDD VSS sg13g2_or2_1
XFA A AN CLK AD RSTB VDD VSS sg13g2_dfrbp_1
XFB B BN CLK AN RSTB VDD VSS sg13g2_dfrbp_1
XDN DONE AN B VDD VSS sg13g2_nor2_1
* Flags: bbpd_r (TAP0 samples TAP16) and win (TAP0 samples TAP12).
XFBB BB BBN CLK D16 DONE VDD VSS sg13g2_dfrbp_1
XFW W WN CLK D12 DONE VDD VSS sg13g2_dfrbp_1
* Gear: C (COARSE or later) sets on win; F (FINE) sets on win with bbpd_r low. FAST = DONE & !C, COARSE = C & !F.
XOC CD C W VDD VSS sg13g2_or2_1
XFC C CN CLK CD DONE VDD VSS sg13g2_dfrbp_1
XAF FD W BBN F VDD VSS sg13g2_a21o_1
XFF F FN CLK FD DONE VDD VSS sg13g2_dfrbp_1

* Charge pump, VPB bias, reset switch and loop filter.
XCP VCTRL VPB RSTB DONE C CN F FN BB VDD VSS cp

* Output gates of the flags.
XOB BBPD BB VDD VSS sg13g2_buf_1
XOW WIN W VDD VSS sg13g2_buf_1
XOF FINE F VDD VSS sg13g2_buf_1
.ends rdll
