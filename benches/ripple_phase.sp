ripple_phase: C-D delay against the phase of the 40 mV 12.5 MHz supply square (R21), open loop, tt
* The sensor's C and D paths from one clock on one supply rail, as spice/sertel.spice wires them, with the DLL's
* loop open and the controller replaced by static select levels at a code near the tt trim run's (282: n = 8,
* k = 26):
*   D path: CLK -> clkin (stage D) -> the rdll's line (XL0..XL16) -> TAP8, TAP9 -> tapmux (SE4, SO4) -> pi
*           (k = 26: W0-W5, W7, W8 on the odd side) -> D
*   C path: CLK -> clkin (stage C) -> rcell -> core (tap 8, VREF 1.00 V through 10 kOhm, EN high) -> cpath (dither
*           off) -> C, and bbpd_m on C and D
* The line and its filter are rdll_vstep's: the rdll's cells and cp with the pump off (RST, ENB, DONE, C, F low),
* VCTRL held by the filter capacitors alone (split between VSS and VDD) from 0.524 V, where a tap spacing is 625 ps
* at tt 30 C (624 ps by interpolation between 0.515 and 0.525 V; rdll_vstep's 0.532 V gives 587 ps, a 9.4 ns line).
* Left out: the rdll's gear flops, bbpd_r's latches and the start count (only their first gates stay, as loads of
* TAP0, TAP9 and TAP16; they drive nothing that sets TAP8 or TAP9), and the controller with its bridges: the
* selects, EN and DTHB are the bridges' clean 1.2 V levels, as in the whole sensor, into the blocks' own gates on VDD.
* The DLL's FINE pump (2-5 ps a cycle) would walk against a slow shift; open loop it does not.
* Supply: the source's 1.2 V plus a square of dv peak to peak (1 ns edges, rising at tr0 + 80 ns i, 1 ns low
* before tr0, 0 before that), behind 0.5 Ohm, as the whole-sensor bench applies it; the clock source, VREF and the select levels do not move.
* Run twice: dv = 0.04 and dv = 0 (`make ripple-phase`); benches/ripple_phase.py takes the difference cycle by cycle.
* Prints, for each clock edge k (source edge at 2 ns + 10 ns k) from kfirst on, one line
*   "edge k tclk_ns ckc ckr cout c ckd tap8 tap9 d (ps after the source edge) vreg_mv vdd_mv",
* each edge the first rising one at VDD/2 after the previous one of its path, and ripple_rise_ns, the ripple's
* rising edges' start (mod 80 ns). Cost: see benches/ripple_phase.py.
.param vdd=1.2
.param dv=0.04
.param vlock=0.524
.param tr0=42n
.param kfirst=12 kn=24
.param tstop={2n + 10n*(kfirst + kn) + 4n}
.include ../spice/clkin.spice
.include ../spice/tapmux.spice
.include ../spice/pi.spice
.include ../spice/rcell.spice
.include ../spice/core.spice
.include ../spice/cpath.spice
.include ../build/xschem/dcell.spice
.include ../build/xschem/cp.spice
* the shared rail: source, square in series, 0.5 Ohm
vsup vs0 0 {vdd}
vrip vs2 vs0 pulse({-dv/2} {dv/2} {tr0} 1n 1n 39n 80n)
* the square's low level is also its value before tr0: this source lifts it by dv/2 until 1 ns before tr0, so the
* operating point (VCTRL on the filter, VREG) is taken at 1.2 V, and the square then starts 1 ns low, as the
* whole-sensor bench's alter does (an operating point at 1.18 V left VCTRL charged 20 mV low against VDD: every
* phase shifted by 60-110 ps, docs/failures.md)
vpre vs1 vs2 pwl(0 {dv/2} {tr0-2n} {dv/2} {tr0-1n} 0)
rsup vs1 vdd 0.5
* the bridges' clean levels (selects, EN, DTHB)
vhi hi 0 {vdd}
* CLK as the sensor bench drives it: pulse source with 60 ps edges through 50 Ohm
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 clk 50
xclk clk hi ckd ckc vdd 0 clkin
* ---- D path ----
xl0 ckd o0 tap0 vctrl vpb vdd 0 dcell
xl1 o0 o1 tap1 vctrl vpb vdd 0 dcell
xl2 o1 o2 tap2 vctrl vpb vdd 0 dcell
xl3 o2 o3 tap3 vctrl vpb vdd 0 dcell
xl4 o3 o4 tap4 vctrl vpb vdd 0 dcell
xl5 o4 o5 tap5 vctrl vpb vdd 0 dcell
xl6 o5 o6 tap6 vctrl vpb vdd 0 dcell
xl7 o6 o7 tap7 vctrl vpb vdd 0 dcell
xl8 o7 o8 tap8 vctrl vpb vdd 0 dcell
xl9 o8 o9 tap9 vctrl vpb vdd 0 dcell
xl10 o9 o10 tap10 vctrl vpb vdd 0 dcell
xl11 o10 o11 tap11 vctrl vpb vdd 0 dcell
xl12 o11 o12 tap12 vctrl vpb vdd 0 dcell
xl13 o12 o13 tap13 vctrl vpb vdd 0 dcell
xl14 o13 o14 tap14 vctrl vpb vdd 0 dcell
xl15 o14 o15 tap15 vctrl vpb vdd 0 dcell
xl16 o15 o16 tap16 vctrl vpb vdd 0 dcell
* cell 16's OUT load as in rdll
xl17p vdd o16 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xl17n 0 o16 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
* the first gates of the flags and gear on TAP0, TAP9 and TAP16, as in rdll (the flops behind them left out)
xq0 ck1 tap0 vdd 0 sg13g2_inv_1
xqck clkq ck1 vdd 0 sg13g2_inv_2
xwi t9n tap9 vdd 0 sg13g2_inv_1
xdq1 t16p tap16 vdd 0 sg13g2_inv_2
xdq2 t16q t16p vdd 0 sg13g2_inv_2
xed1 t16a tap16 vdd 0 sg13g2_inv_1
* pump off: no reset, no count, no gear; the filter holds VCTRL and VPB
xcp vctrl vpb 0 0 0 0 vdd 0 vdd 0 vdd 0 vdd 0 cp
* tapmux at n = 8: SE4 (TAP8 on the even mux), SO4 (TAP9 on the odd mux)
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ 0 0 0 0 hi 0 0 0 0 0 0 0 0 hi 0 0 0 vctrl vpb ev od vdd 0 tapmux
* pi at k = 26 (c = 26 on the odd side: a = 6, b = 2): W0-W5, W7, W8 high
xpi ev od hi hi hi hi hi hi 0 hi hi 0 d vdd 0 pi
* ---- C path ----
vref vr 0 1.0
rref vr vref 10k
xrc ckc ckr vctrl vpb vdd 0 rcell
xcore ckr vref hi 0 0 hi 0 0 0 cout vreg vdd 0 core
xcp2 cout d hi hi 0 vctrl vpb early vdd 0 cpath
* start: VCTRL at the lock value, VREG at its target (the operating point converges there, paths bench)
.ic v(vctrl)={vlock} v(vreg)=1.0
.save v(vdd) v(vreg) v(ckc) v(ckr) v(cout) v(xcp2.c) v(ckd) v(tap8) v(tap9) v(d)
.tran 100p {tstop}
.control
run
let kfirst = 12
let kn = 24
let vh = 0.6
let k = kfirst
while k < kfirst + kn
  let tw = 2n + 10n*k
  meas tran eckc when v(ckc)=vh rise=1 td=tw
  meas tran eckr when v(ckr)=vh rise=1 td=eckc
  meas tran ecout when v(cout)=vh rise=1 td=eckr
  meas tran ec when v(xcp2.c)=vh rise=1 td=ecout
  meas tran eckd when v(ckd)=vh rise=1 td=tw
  meas tran et8 when v(tap8)=vh rise=1 td=eckd
  meas tran et9 when v(tap9)=vh rise=1 td=et8
  meas tran ed when v(d)=vh rise=1 td=et8
  meas tran evreg find v(vreg) at=tw
  meas tran evdd find v(vdd) at=tw
  let p0 = (eckc - tw)*1e12
  let p1 = (eckr - tw)*1e12
  let p2 = (ecout - tw)*1e12
  let p3 = (ec - tw)*1e12
  let p4 = (eckd - tw)*1e12
  let p5 = (et8 - tw)*1e12
  let p6 = (et9 - tw)*1e12
  let p7 = (ed - tw)*1e12
  let tns = tw*1e9
  let vr = evreg*1e3
  let vd = evdd*1e3
  echo "edge $&k $&tns $&p0 $&p1 $&p2 $&p3 $&p4 $&p5 $&p6 $&p7 $&vr $&vd"
  let k = k + 1
end
let ripple_rise_ns = 42
echo "ripple_rise_ns = $&ripple_rise_ns"
quit
.endc
.end
