* cpath: the C path after the sensing line, a replica of the D path's gates, and the measuring phase detector bbpd_m.
* COUT (the core's edge, VDD level) passes the same gates as a DLL tap does in the D path: one tg leaf on a node of
* nine tgs, one VCTRL-biased shaper, the interpolator with frozen weights (every segment on one side, as the D
* path at k = 0), and obuf, whose two dither loads are switched in here when DTHB0/DTHB1 are low (0, 1/4, 1/2, 3/4
* LSB later). The estimated wire loads (kit cparasitic) are those of the D path's matching nets in tapmux and pi.
* RST (DLL_RST) clears bbpd_m's output flop. EARLY = 1 when the sensing edge C came before the reference edge D.
.include ../build/xschem/tg.spice
.include ../build/xschem/shaper.spice
.include ../build/xschem/obuf.spice
.subckt cpath COUT D DTHB0 DTHB1 RST VCTRL VPB EARLY VDD VSS
* the line's output wire to the mux leaf, as a tap's wire into tapmux
XWC COUT VSS cparasitic c=3f
* mux leaf: the on gate and eight off gates on one node, as the even mux of the D path
XML COUT NM VDD VSS VDD VSS tg
* the eight off gates as the kit devices of cells/tg with m=8 (a load only, so one mismatch draw serves; 2
* instances in place of 16)
XMON VSS VSS NM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=8
XMOP VSS VDD NM VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=8
XWM NM VSS cparasitic c=5f
XSH NM VCTRL VPB CE VDD VSS shaper
* the ramp's wire along the segments, as EV's in pi
XWE CE VSS cparasitic c=20f
* pi_rep: the interpolator at k = 0, every segment on the EV side (W = 0, WB = 1), the OD inputs parked at VSS.
* pi's ten segments are pi_unit's devices at m = their weights (seven of 4, two of 1, one of 2), so at k = 0 they
* are pi_unit's devices at m = 32 in parallel, written so here (8 instances, one mismatch draw, a flat offset);
* tests/test_paths_replica.py checks the sizes, terminals and the weights' sum against cells/pi_unit* and pi.
XRPE XR1 CE VDD VDD sg13_lv_pmos w=1.0u l=0.22u ng=1 m=32
XRPEW X VSS XR1 VDD sg13_lv_pmos w=0.6u l=1.25u ng=1 m=32
XRNEW X VDD XR2 VSS sg13_lv_nmos w=0.3u l=1.25u ng=1 m=32
XRNE XR2 CE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32
XRPO XR3 VSS VDD VDD sg13_lv_pmos w=1.0u l=0.22u ng=1 m=32
XRPOW X VDD XR3 VDD sg13_lv_pmos w=0.6u l=1.25u ng=1 m=32
XRNOW X VSS XR4 VSS sg13_lv_nmos w=0.3u l=1.25u ng=1 m=32
XRNO XR4 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32
XRCX X VSS cap_cmim w=3.0e-6 l=3.0e-6 m=32
XWX X VSS cparasitic c=20f
* the dither lines enter through the block's own gates (kit buffers), which then drive obuf's load lines
XDB0 L0 DTHB0 VDD VSS sg13g2_buf_1
XDB1 L1 DTHB1 VDD VSS sg13g2_buf_1
XOB X L0 L1 C VDD VSS obuf
XWO C VSS cparasitic c=5f
* bbpd_m. A mutual-exclusion element: two cross-coupled kit NAND gates take D and C on their A inputs (the inputs
* next to the output, the faster ones), so the element is symmetric and the first edge to arrive wins: ND falls if
* D came first, NC if C did; the decision point sits at zero skew up to mismatch, with no flop setup time in it.
* (A kit flop clocked by D and sampling C, the first cut, decided where C led D by its setup time, 80-100 ps that
* drift with temperature.) Both element outputs carry one kit buffer; ND's feeds the output flop.
XMD ND D NC VDD VSS sg13g2_nand2_1
XMC NC C ND VDD VSS sg13g2_nand2_1
XBD NDB ND VDD VSS sg13g2_buf_1
XBC NCB NC VDD VSS sg13g2_buf_1
* The output flop holds the decision for the controller: clocked by D through a kit delay gate (330-390 ps at tt
* over -20 to 85 C: time for the element to resolve and for the flop's own setup, about 100 ps), it samples NDB,
* high when C came first. Scratch check of the element alone (two obuf edges, bisection on their skew, tt): the
* decision sits at C - D = +0.4, +0.2 and +0.1 ps at -20, 30 and 85 C.
* C drives an equal delay gate (output open) so that the two edges see equal loads.
XDD DD D VDD VSS sg13g2_dlygate4sd3_1
XDC DC C VDD VSS sg13g2_dlygate4sd3_1
XRI RSTB RST VDD VSS sg13g2_inv_1
XF1 EQ EQN DD NDB RSTB VDD VSS sg13g2_dfrbp_1
* EARLY leaves through cpath's own output gate
XBE EARLY EQ VDD VSS sg13g2_buf_1
.ends cpath
