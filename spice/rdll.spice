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

* Flop clock: TAP0 through two inverters to the flops and bbpd_r's latches (CLK), and through one (CK1, TAP0's
* falling edge) to the win flop.
XQ0 CK1 TAP0 VDD VSS sg13g2_inv_1
XQCK CLK CK1 VDD VSS sg13g2_inv_2

* Reset: RST high clears the start count (RSTB low) and sets VCTRL to the reset point of cp (a diode of the cells'
* length at a resistor's current, R14): 5.7 ns from TAP0 to TAP16 at tt, 6.8 ns (ss, -20 C) and 7.6 ns (ss, 85 C),
* dll bench from a supply ramp.
XRI RSTB RST VDD VSS sg13g2_inv_1
* Start count (Gray, saturating): AB = 00, 01, 11, 10 and stays; DONE = A & !B after the third TAP0 edge.
* The flags and gear flops are held cleared until then: the first sample taken is the fourth edge's, the gear acts
* on it at the fifth, and the pump stays off through the first three cycles.
XOA AD A B VDD VSS sg13g2_or2_1
XFA A AN CLK AD RSTB VDD VSS sg13g2_dfrbp_1
XFB B BN CLK AN RSTB VDD VSS sg13g2_dfrbp_1
XDN DONE AN B VDD VSS sg13g2_nor2_1
* Flags: bbpd_r (TAP0 samples TAP16: 1 for T/2 < D < T) and win (1 for 0.89T < D < 1.78T, so COARSE spans about
* 1.1 ns below T and win still excludes T/2, R3, R17). win samples TAP9 inverted on TAP0's falling edge (CK1 rises),
* half a period after the edge that TAP9 carries: it reads 1 while that edge has not yet reached TAP9 (9D/16 > T/2),
* so its lower limit rests on rising edges alone. Sampled on TAP0's rising edge, TAP9's level put that limit on
* the falling edges, which run 10-15% slower than the rising ones near lock and more at fs; FAST then stopped
* anywhere from 8.1 to 9.8 ns. The inverter moves the limit by about 50 ps.
* bbpd_r is two kit latches, not the kit flop: the flop's slave opens onto its master's output as the master closes,
* and its old state kicks the master's decision when D and CLK are close, a hysteresis of about 20 ps (kit flop
* alone, tt -20 C: reads 1 only from 22.5 ps of margin when Q was 0, still 1 down to 2.5 ps when Q was 1). In FINE
* that held BBPD on one side for 7-17 cycles, so the lock rule never saw 4 alternations (design failures, Reference
* DLL 19 and 20). The latch pair (low-transparent, then high-transparent) has no path from the second latch back
* into the first: no hysteresis within 5 ps. Decision point (the D at which the latches flip; dll and dll_fine
* benches, tt -20 C / ss 85 C): TAP16 straight on D with a light clock of its own: T + 25 / T + 37 ps; TAP16
* through one inverter (falling data): T - 30 / T - 40 ps; through two inv_1 with the early detector's loads:
* T - 30 / T - 25 ps; through two inv_2 with that light clock: T - 14 / T - 17 ps; through two inv_2 on CLK (the
* flops' clock, about one inverter's load later): T + 0 / T - 2 ps. So the data passes two inv_2 of its own (T16Q)
* and the latches share CLK: the data and clock paths are both two kit inverters from their taps, and they track
* over the corners (design failures, Reference DLL 21).
XDQ1 T16P TAP16 VDD VSS sg13g2_inv_2
XDQ2 T16Q T16P VDD VSS sg13g2_inv_2
XFB1 BBM T16Q CLK DONE VDD VSS sg13g2_dllrq_1
XFB2 BB BBM CLK DONE VDD VSS sg13g2_dlhrq_1
XFBN BBN BB VDD VSS sg13g2_inv_1
* Early detector for COARSE's end: TAP16 two kit inverters late (about 80 ps at ss, 50 at ff). COARSE stops when it
* reads 0 (D > T - 80 ps) and FINE starts on it; the edge in flight and the loop's one-cycle latency still carry D
* one or two COARSE steps on. Measured with bbpd_r's latches on CLK (dll bench, build/signoff/dll.corners): FINE
* starts at T + 8 ps at ss 85 C but at T + 96 ps at tt -20 C, where COARSE's 60-70 ps steps outrun the gates'
* margin and FINE's walk back takes about 25 cycles (design failures, Reference DLL 21-22). Open.
XED1 T16A TAP16 VDD VSS sg13g2_inv_1
XED2 T16D T16A VDD VSS sg13g2_inv_1
XFBE BE BEN CLK T16D DONE VDD VSS sg13g2_dfrbp_1
XWI T9N TAP9 VDD VSS sg13g2_inv_1
XFW W WN CK1 T9N DONE VDD VSS sg13g2_dfrbp_1
* Gear: C (COARSE or later) sets on win; F (FINE) sets on win with the early detector BE low. FAST = DONE & !C &
* !win (FEN: the pump stops at the falling TAP0 edge whose sample reads win, half a cycle before C sets), COARSE =
* C & !F & BE; in FINE bbpd_r drives the pump directly. C and F hold until RST.
XOC CD C W VDD VSS sg13g2_or2_1
XFC C CN CLK CD DONE VDD VSS sg13g2_dfrbp_1
XAF FD W BEN F VDD VSS sg13g2_a21o_1
XFF F FN CLK FD DONE VDD VSS sg13g2_dfrbp_1
XFE FEN C W VDD VSS sg13g2_nor2_1

* Charge pump, VPB bias, reset switch and loop filter.
XCP VCTRL VPB RST DONE C FEN F FN BB BBN BE VDD VSS cp

* Output gates of the flags (into the controller's bridges).
XOB BBPD BB VDD VSS sg13g2_buf_1
XOW WIN W VDD VSS sg13g2_buf_1
XOF FINE F VDD VSS sg13g2_buf_1
.ends rdll
