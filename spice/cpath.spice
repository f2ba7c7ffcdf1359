* cpath: the C path after the sensing line, a replica of the D path's gates, and the measuring phase detector bbpd_m.
* COUT (the core's edge, VDD level) passes the same gates as a DLL tap does in the D path: one tg leaf on a node of
* nine tgs, one VCTRL-biased shaper, a 32-unit interpolator with frozen weights (all units on one side, as the D
* path at k = 0), and obuf, whose two dither loads are switched in here when DTHB0/DTHB1 are low (0, 1/4, 1/2, 3/4 LSB later).
* RST (DLL_RST) clears both flops. bbpd_m: a kit flop clocked by the reference edge D samples C, so EARLY = 1 when the sensing edge came first.
* A second flop, clocked by C and sampling D, loads both edges with one clock pin and one data pin each, so the
* two obufs see equal loads; its output is not used.
.include ../build/xschem/tg.spice
.include ../build/xschem/shaper.spice
.include ../build/xschem/obuf.spice
.subckt cpath COUT D DTHB0 DTHB1 RST VCTRL VPB EARLY VDD VSS
* mux leaf: the on gate and eight off gates on one node, as the even mux of the D path
XML COUT NM VDD VSS VDD VSS tg
XMO1 VSS NM VSS VDD VDD VSS tg
XMO2 VSS NM VSS VDD VDD VSS tg
XMO3 VSS NM VSS VDD VDD VSS tg
XMO4 VSS NM VSS VDD VDD VSS tg
XMO5 VSS NM VSS VDD VDD VSS tg
XMO6 VSS NM VSS VDD VDD VSS tg
XMO7 VSS NM VSS VDD VDD VSS tg
XMO8 VSS NM VSS VDD VDD VSS tg
XSH NM VCTRL VPB CE VDD VSS shaper
* pi_rep: the 32 units of the interpolator with frozen weights, every unit on the EV side (W = 0, WB = 1), the
* OD inputs parked at VSS. All 32 share input, enables and output, so they are written as the devices of one
* cells/pi_unit with m = 32 (same sizes; ngspice takes no m on a subcircuit call). One mismatch draw serves the 32:
* pessimistic against 32 independent draws, which would average.
XRPE XR1 CE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=32
XRPEW X VSS XR1 VDD sg13_lv_pmos w=0.6u l=1.5u ng=1 m=32
XRNEW X VDD XR2 VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=32
XRNE XR2 CE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
XRPO XR3 VSS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=32
XRPOW X VDD XR3 VDD sg13_lv_pmos w=0.6u l=1.5u ng=1 m=32
XRNOW X VSS XR4 VSS sg13_lv_nmos w=0.3u l=1.5u ng=1 m=32
XRNO XR4 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
XRCX X VSS cap_cmim w=2.5e-6 l=2.5e-6 m=32
XOB X DTHB0 DTHB1 C VDD VSS obuf
* bbpd_m and its load twin (kit flops), cleared with the DLL's reset (RST = DLL_RST, active high) so that no
* latch starts metastable and no stale EARLY survives a restart
XRI RSTB RST VDD VSS sg13g2_inv_1
XF1 EQ EQN D C RSTB VDD VSS sg13g2_dfrbp_1
XF2 TQ TQN C D RSTB VDD VSS sg13g2_dfrbp_1
* EARLY leaves through cpath's own output gate
XBE EARLY EQ VDD VSS sg13g2_buf_1
.ends cpath
