* rdll: the SERTEL reference DLL. 16 current-starved cells locked to one 10 ns period from TAP0 to TAP16, the
* bbpd_r and win flags, the FAST/COARSE/FINE gear in the TAP0 domain, the charge pump, loop filter and reset.
* Architecture, sections "Blocks and budgets" and "Reference DLL start and lock"; design review R1-R3.
.subckt rdll CKD RST EN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 VCTRL VPB BBPD WIN FINE VDD VSS
.include ../build/xschem/dcell.spice
.include ../build/xschem/cp.spice
.include ../build/xschem/dffr.spice

* Line. Each dcell passes its edge to the next through OUT and drives its tap through its own two-inverter buffer,
* so the load on a tap (a selected mux node, a flop) does not slow the line. XL0 is the first stage, equal to the
* cells, so TAP0 has the same edge and drive as every other tap.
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
* cell 16's OUT load: the gates of a next cell's input pair (MPW 3u/0.13u, MNW 1.5u/0.13u), channels on the rails,
* as rcell loads its OUT (a whole dummy cell was 10 devices)
XL17P VDD O16 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XL17N VSS O16 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* Flop clock: TAP0 through two inverters to the flops and bbpd_r's latches (CLK), and through one (CK1, TAP0's
* falling edge) to the win flop. CKB: CLK inverted for the light flops (dffr), one inverter for the four.
XQ0 CK1 TAP0 VDD VSS sg13g2_inv_1
XQCK CLK CK1 VDD VSS sg13g2_inv_2
XQB CKB CLK VDD VSS sg13g2_inv_1

* Off and reset (R14, R22). EN low (ENB high) clears the start count, and with it the flags and the gear, and parks
* VCTRL at VSS in cp (no DC path: the bias branch and every mirror off); the clock is already stopped at clkin's
* input. RST high clears the start count and sets VCTRL to the reset point of cp (a diode of the cells' length at a
* resistor's current): the line starts below 8 ns at ss (R14) from the parked VCTRL.
XEI ENB EN VDD VSS sg13g2_inv_1
XRC RC RST ENB VDD VSS sg13g2_or2_1
* Start count: two light flops in a shift, B takes 1 and DONE takes B, so DONE rises at the second TAP0 edge after
* the reset. The flags and gear are held cleared until then: the first sample taken is the third edge's, and the
* pump stays off through the first two cycles. DONEN (DONE's kept complement) clears the gear flops.
XFB VDD CLK CKB RC B BN VDD VSS dffr
XFA B CLK CKB RC DONE DONEN VDD VSS dffr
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
* C & !F & BE; in FINE bbpd_r drives the pump directly. C and F hold until DONE falls. CD = C | win as
* NAND(CN, WN); FD = (win & !BE) | F as O21AI(WN, BE, FN).
XNC CD CN WN VDD VSS sg13g2_nand2_1
XFC CD CLK CKB DONEN C CN VDD VSS dffr
XAF FD WN BE FN VDD VSS sg13g2_o21ai_1
XFF FD CLK CKB DONEN F FN VDD VSS dffr
XFE FEN C W VDD VSS sg13g2_nor2_1

* Charge pump, VPB bias, reset switch, park switch and loop filter.
XCP VCTRL VPB RST ENB DONE C FEN F FN BB BBN BE VDD VSS cp

* Output gates of the flags (into the controller's bridges): inverters on the flags' complements.
XOB BBPD BBN VDD VSS sg13g2_inv_1
XOW WIN WN VDD VSS sg13g2_inv_1
XOF FINE FN VDD VSS sg13g2_inv_1
.ends rdll
