paths: the D path at code 0 against the C path from the same edge, and bbpd_m's decision point
* R4. The locked rdll's TAP0 passes the D path at code 0 (tapmux with SE0 on, pi with every unit on EV, obuf).
* The C path (cpath: mux leaf, shaper, pi_rep, obuf, bbpd_m) is fed through a zero-length stand-in for the sensing
* line: a second clock chain equal to the D clock's (source, 50 Ohm, two kit inverters) drives a replica of the
* DLL's first cell (dcell on the same VCTRL and VPB), whose tap output COUT is the same kind of edge as TAP0 and
* carries TAP0's loads. Neither path sees an ideal element; both obufs drive bbpd_m's two inputs.
* Offset: each path's delay is its output's rising edge minus its input's (D - TAP0, C - COUT), in the same cycle;
* offset = C path - D path over 4 cycles after lock, in LSB of 19.53 ps. The replica's own delay against XL0 is
* left out this way, and the DLL's FINE dither (common to both shapers' bias) cancels cycle by cycle.
* Decision point: after that, the C clock moves by 2 ps a cycle over 31 cycles (60 ps), centred from the short
* start runs on C and D arriving together; EARLY is read in each cycle; bbpd_offset_ps is C - D at bbpd_m's inputs
* (the D and C nodes, VDD/2) midway between the last cycle read early and the first read late (negative: C must
* lead D to be read early). Step 2 ps: the decision point is known to +-1 ps.
* Start: as the pi bench (short open-loop runs find the VCTRL start value; .ic; a 0.3 ns reset pulse; lock).
* Prints offset_lsb (worst magnitude of the 4 cycles), offset_ps (mean, signed: C later is positive),
* dpath_ps, cpath_ps, bbpd_offset_ps, cpath_uw, lock_error_ps. Run at -20, 30 and 85 C (signoff supplies the
* temperature).
.param vdd=1.2
.param vc0=0.7 trst=0.3n sk0=0
.param tstop={2n + 10n*70 + 5n}
.include ../spice/rdll.spice
.include ../spice/tapmux.spice
.include ../spice/pi.spice
.include ../spice/cpath.spice
.include ../build/xschem/dcell.spice
* supplies: the DLL, the D path (tapmux, pi), the C path and the bench's own drivers each on their own source
vdl vdl 0 {vdd}
vdp vdp 0 {vdd}
vcp vcp 0 {vdd}
vaux vaux 0 {vdd}
* D clock: pulse source with 50 Ohm and 60 ps edges, then two kit inverters (the input stage's edge)
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 ck1 50
xck1 ck2 ck1 vaux 0 sg13g2_inv_2
xck2 ckd ck2 vaux 0 sg13g2_inv_2
* reset: a short pulse (trst) through 50 Ohm with a 100 ps edge clears the flops; the DLL starts near lock (.ic)
vrst rst0 0 pwl(0 {vdd} {trst} {vdd} {trst+100p} 0)
rrst rst0 rst 50
.ic v(vctrl)={vc0}
xdll ckd rst tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctrl vpb bbpd win fine vdl 0 rdll
* D path at code 0: tapmux with SE0 and SO0 on (static selects), pi with every unit on EV (W low, WB high)
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vaux 0 0 0 0 0 0 0 0 0 vaux vaux vaux vaux vaux vaux vaux vaux vaux 0 0 0 0 0 0 0 0 vaux vaux vaux vaux vaux vaux vaux vctrl vpb ev od vdp 0 tapmux
xpi ev od 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d vdp 0 pi
* zero-length stand-in for the sensing line: a second clock chain (as the D clock's) into a replica of the DLL's
* first cell XL0 on the same VCTRL and VPB, whose tap buffer drives COUT: the kind of edge that TAP0 has. As XL0,
* the replica's chain output drives a second cell (outputs open), and COUT carries TAP0's flop-path inverter
* besides the C path's mux leaf
* the C clock: as the D clock for the lock and the offset cycles, then stepped 2 ps a cycle from sk0 - 30 ps
vcs cs0 0 pwl(0 0 {2n + 10n*0} 0 {2n + 10n*0 + 60p} {vdd} {2n + 10n*0 + 5n} {vdd} {2n + 10n*0 + 5.06n} 0 {2n + 10n*1} 0 {2n + 10n*1 + 60p} {vdd} {2n + 10n*1 + 5n} {vdd} {2n + 10n*1 + 5.06n} 0 {2n + 10n*2} 0 {2n + 10n*2 + 60p} {vdd} {2n + 10n*2 + 5n} {vdd} {2n + 10n*2 + 5.06n} 0 {2n + 10n*3} 0 {2n + 10n*3 + 60p} {vdd} {2n + 10n*3 + 5n} {vdd} {2n + 10n*3 + 5.06n} 0 {2n + 10n*4} 0 {2n + 10n*4 + 60p} {vdd} {2n + 10n*4 + 5n} {vdd} {2n + 10n*4 + 5.06n} 0 {2n + 10n*5} 0 {2n + 10n*5 + 60p} {vdd} {2n + 10n*5 + 5n} {vdd} {2n + 10n*5 + 5.06n} 0 {2n + 10n*6} 0 {2n + 10n*6 + 60p} {vdd} {2n + 10n*6 + 5n} {vdd} {2n + 10n*6 + 5.06n} 0 {2n + 10n*7} 0 {2n + 10n*7 + 60p} {vdd} {2n + 10n*7 + 5n} {vdd} {2n + 10n*7 + 5.06n} 0 {2n + 10n*8} 0 {2n + 10n*8 + 60p} {vdd} {2n + 10n*8 + 5n} {vdd} {2n + 10n*8 + 5.06n} 0 {2n + 10n*9} 0 {2n + 10n*9 + 60p} {vdd} {2n + 10n*9 + 5n} {vdd} {2n + 10n*9 + 5.06n} 0 {2n + 10n*10} 0 {2n + 10n*10 + 60p} {vdd} {2n + 10n*10 + 5n} {vdd} {2n + 10n*10 + 5.06n} 0 {2n + 10n*11} 0 {2n + 10n*11 + 60p} {vdd} {2n + 10n*11 + 5n} {vdd} {2n + 10n*11 + 5.06n} 0 {2n + 10n*12} 0 {2n + 10n*12 + 60p} {vdd} {2n + 10n*12 + 5n} {vdd} {2n + 10n*12 + 5.06n} 0 {2n + 10n*13} 0 {2n + 10n*13 + 60p} {vdd} {2n + 10n*13 + 5n} {vdd} {2n + 10n*13 + 5.06n} 0 {2n + 10n*14} 0 {2n + 10n*14 + 60p} {vdd} {2n + 10n*14 + 5n} {vdd} {2n + 10n*14 + 5.06n} 0 {2n + 10n*15} 0 {2n + 10n*15 + 60p} {vdd} {2n + 10n*15 + 5n} {vdd} {2n + 10n*15 + 5.06n} 0 {2n + 10n*16} 0 {2n + 10n*16 + 60p} {vdd} {2n + 10n*16 + 5n} {vdd} {2n + 10n*16 + 5.06n} 0 {2n + 10n*17} 0 {2n + 10n*17 + 60p} {vdd} {2n + 10n*17 + 5n} {vdd} {2n + 10n*17 + 5.06n} 0 {2n + 10n*18} 0 {2n + 10n*18 + 60p} {vdd} {2n + 10n*18 + 5n} {vdd} {2n + 10n*18 + 5.06n} 0 {2n + 10n*19} 0 {2n + 10n*19 + 60p} {vdd} {2n + 10n*19 + 5n} {vdd} {2n + 10n*19 + 5.06n} 0 {2n + 10n*20} 0 {2n + 10n*20 + 60p} {vdd} {2n + 10n*20 + 5n} {vdd} {2n + 10n*20 + 5.06n} 0 {2n + 10n*21} 0 {2n + 10n*21 + 60p} {vdd} {2n + 10n*21 + 5n} {vdd} {2n + 10n*21 + 5.06n} 0 {2n + 10n*22} 0 {2n + 10n*22 + 60p} {vdd} {2n + 10n*22 + 5n} {vdd} {2n + 10n*22 + 5.06n} 0 {2n + 10n*23} 0 {2n + 10n*23 + 60p} {vdd} {2n + 10n*23 + 5n} {vdd} {2n + 10n*23 + 5.06n} 0 {2n + 10n*24} 0 {2n + 10n*24 + 60p} {vdd} {2n + 10n*24 + 5n} {vdd} {2n + 10n*24 + 5.06n} 0 {2n + 10n*25} 0 {2n + 10n*25 + 60p} {vdd} {2n + 10n*25 + 5n} {vdd} {2n + 10n*25 + 5.06n} 0 {2n + 10n*26} 0 {2n + 10n*26 + 60p} {vdd} {2n + 10n*26 + 5n} {vdd} {2n + 10n*26 + 5.06n} 0 {2n + 10n*27} 0 {2n + 10n*27 + 60p} {vdd} {2n + 10n*27 + 5n} {vdd} {2n + 10n*27 + 5.06n} 0 {2n + 10n*28} 0 {2n + 10n*28 + 60p} {vdd} {2n + 10n*28 + 5n} {vdd} {2n + 10n*28 + 5.06n} 0 {2n + 10n*29} 0 {2n + 10n*29 + 60p} {vdd} {2n + 10n*29 + 5n} {vdd} {2n + 10n*29 + 5.06n} 0 {2n + 10n*30} 0 {2n + 10n*30 + 60p} {vdd} {2n + 10n*30 + 5n} {vdd} {2n + 10n*30 + 5.06n} 0 {2n + 10n*31} 0 {2n + 10n*31 + 60p} {vdd} {2n + 10n*31 + 5n} {vdd} {2n + 10n*31 + 5.06n} 0 {2n + 10n*32} 0 {2n + 10n*32 + 60p} {vdd} {2n + 10n*32 + 5n} {vdd} {2n + 10n*32 + 5.06n} 0 {2n + 10n*33} 0 {2n + 10n*33 + 60p} {vdd} {2n + 10n*33 + 5n} {vdd} {2n + 10n*33 + 5.06n} 0 {2n + 10n*34} 0 {2n + 10n*34 + 60p} {vdd} {2n + 10n*34 + 5n} {vdd} {2n + 10n*34 + 5.06n} 0 {2n + 10n*35} 0 {2n + 10n*35 + 60p} {vdd} {2n + 10n*35 + 5n} {vdd} {2n + 10n*35 + 5.06n} 0 {2n + 10n*36} 0 {2n + 10n*36 + 60p} {vdd} {2n + 10n*36 + 5n} {vdd} {2n + 10n*36 + 5.06n} 0 {2n + 10n*37} 0 {2n + 10n*37 + 60p} {vdd} {2n + 10n*37 + 5n} {vdd} {2n + 10n*37 + 5.06n} 0 {2n + 10n*38} 0 {2n + 10n*38 + 60p} {vdd} {2n + 10n*38 + 5n} {vdd} {2n + 10n*38 + 5.06n} 0 {2n + 10n*39 + sk0 + -30p} 0 {2n + 10n*39 + sk0 + -30p + 60p} {vdd} {2n + 10n*39 + sk0 + -30p + 5n} {vdd} {2n + 10n*39 + sk0 + -30p + 5.06n} 0 {2n + 10n*40 + sk0 + -28p} 0 {2n + 10n*40 + sk0 + -28p + 60p} {vdd} {2n + 10n*40 + sk0 + -28p + 5n} {vdd} {2n + 10n*40 + sk0 + -28p + 5.06n} 0 {2n + 10n*41 + sk0 + -26p} 0 {2n + 10n*41 + sk0 + -26p + 60p} {vdd} {2n + 10n*41 + sk0 + -26p + 5n} {vdd} {2n + 10n*41 + sk0 + -26p + 5.06n} 0 {2n + 10n*42 + sk0 + -24p} 0 {2n + 10n*42 + sk0 + -24p + 60p} {vdd} {2n + 10n*42 + sk0 + -24p + 5n} {vdd} {2n + 10n*42 + sk0 + -24p + 5.06n} 0 {2n + 10n*43 + sk0 + -22p} 0 {2n + 10n*43 + sk0 + -22p + 60p} {vdd} {2n + 10n*43 + sk0 + -22p + 5n} {vdd} {2n + 10n*43 + sk0 + -22p + 5.06n} 0 {2n + 10n*44 + sk0 + -20p} 0 {2n + 10n*44 + sk0 + -20p + 60p} {vdd} {2n + 10n*44 + sk0 + -20p + 5n} {vdd} {2n + 10n*44 + sk0 + -20p + 5.06n} 0 {2n + 10n*45 + sk0 + -18p} 0 {2n + 10n*45 + sk0 + -18p + 60p} {vdd} {2n + 10n*45 + sk0 + -18p + 5n} {vdd} {2n + 10n*45 + sk0 + -18p + 5.06n} 0 {2n + 10n*46 + sk0 + -16p} 0 {2n + 10n*46 + sk0 + -16p + 60p} {vdd} {2n + 10n*46 + sk0 + -16p + 5n} {vdd} {2n + 10n*46 + sk0 + -16p + 5.06n} 0 {2n + 10n*47 + sk0 + -14p} 0 {2n + 10n*47 + sk0 + -14p + 60p} {vdd} {2n + 10n*47 + sk0 + -14p + 5n} {vdd} {2n + 10n*47 + sk0 + -14p + 5.06n} 0 {2n + 10n*48 + sk0 + -12p} 0 {2n + 10n*48 + sk0 + -12p + 60p} {vdd} {2n + 10n*48 + sk0 + -12p + 5n} {vdd} {2n + 10n*48 + sk0 + -12p + 5.06n} 0 {2n + 10n*49 + sk0 + -10p} 0 {2n + 10n*49 + sk0 + -10p + 60p} {vdd} {2n + 10n*49 + sk0 + -10p + 5n} {vdd} {2n + 10n*49 + sk0 + -10p + 5.06n} 0 {2n + 10n*50 + sk0 + -8p} 0 {2n + 10n*50 + sk0 + -8p + 60p} {vdd} {2n + 10n*50 + sk0 + -8p + 5n} {vdd} {2n + 10n*50 + sk0 + -8p + 5.06n} 0 {2n + 10n*51 + sk0 + -6p} 0 {2n + 10n*51 + sk0 + -6p + 60p} {vdd} {2n + 10n*51 + sk0 + -6p + 5n} {vdd} {2n + 10n*51 + sk0 + -6p + 5.06n} 0 {2n + 10n*52 + sk0 + -4p} 0 {2n + 10n*52 + sk0 + -4p + 60p} {vdd} {2n + 10n*52 + sk0 + -4p + 5n} {vdd} {2n + 10n*52 + sk0 + -4p + 5.06n} 0 {2n + 10n*53 + sk0 + -2p} 0 {2n + 10n*53 + sk0 + -2p + 60p} {vdd} {2n + 10n*53 + sk0 + -2p + 5n} {vdd} {2n + 10n*53 + sk0 + -2p + 5.06n} 0 {2n + 10n*54 + sk0 + 0p} 0 {2n + 10n*54 + sk0 + 0p + 60p} {vdd} {2n + 10n*54 + sk0 + 0p + 5n} {vdd} {2n + 10n*54 + sk0 + 0p + 5.06n} 0 {2n + 10n*55 + sk0 + 2p} 0 {2n + 10n*55 + sk0 + 2p + 60p} {vdd} {2n + 10n*55 + sk0 + 2p + 5n} {vdd} {2n + 10n*55 + sk0 + 2p + 5.06n} 0 {2n + 10n*56 + sk0 + 4p} 0 {2n + 10n*56 + sk0 + 4p + 60p} {vdd} {2n + 10n*56 + sk0 + 4p + 5n} {vdd} {2n + 10n*56 + sk0 + 4p + 5.06n} 0 {2n + 10n*57 + sk0 + 6p} 0 {2n + 10n*57 + sk0 + 6p + 60p} {vdd} {2n + 10n*57 + sk0 + 6p + 5n} {vdd} {2n + 10n*57 + sk0 + 6p + 5.06n} 0 {2n + 10n*58 + sk0 + 8p} 0 {2n + 10n*58 + sk0 + 8p + 60p} {vdd} {2n + 10n*58 + sk0 + 8p + 5n} {vdd} {2n + 10n*58 + sk0 + 8p + 5.06n} 0 {2n + 10n*59 + sk0 + 10p} 0 {2n + 10n*59 + sk0 + 10p + 60p} {vdd} {2n + 10n*59 + sk0 + 10p + 5n} {vdd} {2n + 10n*59 + sk0 + 10p + 5.06n} 0 {2n + 10n*60 + sk0 + 12p} 0 {2n + 10n*60 + sk0 + 12p + 60p} {vdd} {2n + 10n*60 + sk0 + 12p + 5n} {vdd} {2n + 10n*60 + sk0 + 12p + 5.06n} 0 {2n + 10n*61 + sk0 + 14p} 0 {2n + 10n*61 + sk0 + 14p + 60p} {vdd} {2n + 10n*61 + sk0 + 14p + 5n} {vdd} {2n + 10n*61 + sk0 + 14p + 5.06n} 0 {2n + 10n*62 + sk0 + 16p} 0 {2n + 10n*62 + sk0 + 16p + 60p} {vdd} {2n + 10n*62 + sk0 + 16p + 5n} {vdd} {2n + 10n*62 + sk0 + 16p + 5.06n} 0 {2n + 10n*63 + sk0 + 18p} 0 {2n + 10n*63 + sk0 + 18p + 60p} {vdd} {2n + 10n*63 + sk0 + 18p + 5n} {vdd} {2n + 10n*63 + sk0 + 18p + 5.06n} 0 {2n + 10n*64 + sk0 + 20p} 0 {2n + 10n*64 + sk0 + 20p + 60p} {vdd} {2n + 10n*64 + sk0 + 20p + 5n} {vdd} {2n + 10n*64 + sk0 + 20p + 5.06n} 0 {2n + 10n*65 + sk0 + 22p} 0 {2n + 10n*65 + sk0 + 22p + 60p} {vdd} {2n + 10n*65 + sk0 + 22p + 5n} {vdd} {2n + 10n*65 + sk0 + 22p + 5.06n} 0 {2n + 10n*66 + sk0 + 24p} 0 {2n + 10n*66 + sk0 + 24p + 60p} {vdd} {2n + 10n*66 + sk0 + 24p + 5n} {vdd} {2n + 10n*66 + sk0 + 24p + 5.06n} 0 {2n + 10n*67 + sk0 + 26p} 0 {2n + 10n*67 + sk0 + 26p + 60p} {vdd} {2n + 10n*67 + sk0 + 26p + 5n} {vdd} {2n + 10n*67 + sk0 + 26p + 5.06n} 0 {2n + 10n*68 + sk0 + 28p} 0 {2n + 10n*68 + sk0 + 28p + 60p} {vdd} {2n + 10n*68 + sk0 + 28p + 5n} {vdd} {2n + 10n*68 + sk0 + 28p + 5.06n} 0 {2n + 10n*69 + sk0 + 30p} 0 {2n + 10n*69 + sk0 + 30p + 60p} {vdd} {2n + 10n*69 + sk0 + 30p + 5n} {vdd} {2n + 10n*69 + sk0 + 30p + 5.06n} 0)
rcs cs0 cs1 50
xcs1 cs2 cs1 vaux 0 sg13g2_inv_2
xcs2 cks cs2 vaux 0 sg13g2_inv_2
xr0 cks cr0 cout vctrl vpb vaux 0 dcell
xr1 cr0 cr1 cr1t vctrl vpb vaux 0 dcell
xrq crq cout vaux 0 sg13g2_inv_1
xcp cout d dthb0 dthb1 rst vctrl vpb early vcp 0 cpath
* dither lines high: no dither load
vd0 dthb0 0 {vdd}
vd1 dthb1 0 {vdd}
.save v(vaux) v(tap0) v(tap4) v(tap16) v(fine) v(d) v(cout) v(xcp.c) v(early) i(vcp)
.tran 100p {tstop}
.control
* ---- 1. the VCTRL start value: short open-loop runs (the gear is idle until the third TAP0 edge) ----
* D is estimated as 4 x (TAP4 - TAP0) of the first edge (four of the sixteen equal cells); a secant on 1/D (nearly
* linear in VCTRL) finds the VCTRL that gives D = 7.8 ns: inside the window (win = 1), and short enough of T that
* the gear's two FAST cycles (about +20% of D) leave it below the period; COARSE then reaches the period and FINE
* holds it well before the measurement starts. VCTRL is kept within 0.42-1.1 V, where the first edge's TAP4
* arrives inside the 20 ns run at every corner.
set va = 0.5
set vb = 0.7
alterparam vc0=$va
reset
tran 100p 20n
meas tran pa0 when v(tap0)=0.6 rise=1
meas tran pa4 when v(tap4)=0.6 rise=1 td=pa0
let da = 4*(pa4 - pa0)
set das = "$&da"
destroy all
alterparam vc0=$vb
reset
tran 100p 20n
meas tran pb0 when v(tap0)=0.6 rise=1
meas tran pb4 when v(tap4)=0.6 rise=1 td=pb0
let db = 4*(pb4 - pb0)
set dbs = "$&db"
destroy all
let it = 0
while it < 5
  let va = $va
  let vb = $vb
  let da = $das
  let db = $dbs
  let vn = vb + (1/7.8n - 1/db)*(vb - va)/(1/db - 1/da)
  if vn < 0.42
    let vn = 0.42
  end
  if vn > 1.1
    let vn = 1.1
  end
  set vns = "$&vn"
  alterparam vc0=$vns
  reset
  tran 100p 20n
  meas tran pn0 when v(tap0)=0.6 rise=1
  meas tran pn4 when v(tap4)=0.6 rise=1 td=pn0
  let dn = 4*(pn4 - pn0)
  set dns = "$&dn"
  meas tran pnd when v(d)=0.6 rise=1
  meas tran pnc when v(xcp.c)=0.6 rise=1
  let sk = pnd - pnc
  set sks = "$&sk"
  echo "start search: vctrl $vns D $dns"
  destroy all
  set va = $vb
  set das = $dbs
  set vb = $vns
  set dbs = $dns
  let dn = $dns
  if abs(dn - 7.8n) < 0.1n
    break
  end
  let it = it + 1
end
echo "vctrl_start = $vb"
* centre the sweep: C - D of the last short run, with the C clock moved by its negative
alterparam sk0=$sks
alterparam vc0=$vb
reset
run
let j0 = 35
let vh = 0.5*v(vaux)[0]
* lock: the last cycle before the measurement, TAP16 against the period, and FINE
let tl = 2n + 10n*(j0 - 2)
meas tran lk0 when v(tap0)=vh rise=1 td=tl
let tl16 = lk0 + 2n
meas tran lk16 when v(tap16)=vh rise=1 td=tl16
let lock_error_ps = abs(lk16 - lk0 - 10n)*1e12
let tf = 2n + 10n*j0
meas tran fin find v(fine) at=tf
echo "lock_error_ps = $&lock_error_ps"
* offset cycles
let noff = 4
let dp = vector(noff)
let cp = vector(noff)
let k = 0
while k < noff
  let tw = 2n + 10n*(j0 + k)
  meas tran ot0 when v(tap0)=vh rise=1 td=tw
  meas tran od when v(d)=vh rise=1 td=ot0
  meas tran ocu when v(cout)=vh rise=1 td=tw
  meas tran oc when v(xcp.c)=vh rise=1 td=ocu
  let dp[k] = od - ot0
  let cp[k] = oc - ocu
  let k = k + 1
end
let off = cp - dp
let offset_ps = mean(off)*1e12
let offset_lsb = vecmax(abs(off))/19.53125p
let dpath_ps = mean(dp)*1e12
let cpath_ps = mean(cp)*1e12
* decision sweep
let nsw = 31
let skv = vector(nsw)
let eb = vector(nsw)
let k = 0
while k < nsw
  let tw = 2n + 10n*(j0 + noff + k)
  meas tran sd when v(d)=vh rise=1 td=tw
  meas tran sc when v(xcp.c)=vh rise=1 td=tw
  let tr = tw + 8n
  meas tran se find v(early) at=tr
  let skv[k] = sc - sd
  let eb[k] = 0
  if se > vh
    let eb[k] = 1
  end
  let k = k + 1
end
* the flip: the last early cycle before the first late one
let kf = -1
let nflip = 0
let k = 1
while k < nsw
  if eb[k] ne eb[k-1]
    let nflip = nflip + 1
    if (eb[k-1] eq 1) & (kf < 0)
      let kf = k
    end
  end
  let k = k + 1
end
let t1 = 2n + 10n*j0
let t2 = 2n + 10n*(j0 + noff + nsw)
meas tran icp avg i(vcp) from=t1 to=t2
let cpath_uw = -icp*2*vh*1e6
let skew_ps = skv*1e12
print skew_ps eb
echo "flips = $&nflip"
if fin > vh
  echo "offset_lsb = $&offset_lsb"
  echo "offset_ps = $&offset_ps"
  echo "dpath_ps = $&dpath_ps"
  echo "cpath_ps = $&cpath_ps"
  echo "cpath_uw = $&cpath_uw"
  if kf > 0
    let bbpd_offset_ps = 0.5*(skv[kf] + skv[kf-1])*1e12
    echo "bbpd_offset_ps = $&bbpd_offset_ps"
  else
    echo "paths: EARLY did not flip within the sweep; no decision point"
  end
else
  echo "paths: the DLL was not in FINE when the measurement began; no figures"
end
.endc
.end
