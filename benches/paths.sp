paths: code 0 of the sensor's own D and C paths from one clock edge, the core's delay left out (R4, R13)
* The sensor's blocks, wired as in spice/sertel.spice (XCLK, XDLL, XMUX, XPI, XRC, XCORE, XCP), with no stand-in
* cell and no ideal element in or between blocks; the controller (XCTRL) is replaced by static bench levels:
*   D path: CLK -> clkin -> CKD -> rdll (XL0) -> TAP0 -> tapmux (SE0, SO0 on) -> pi (every unit on EV) -> obuf -> D
*   C path: CLK -> clkin -> CKC -> rcell -> CKR -> core (tap 8: MS8 high, the other MSk low) -> COUT -> cpath -> C
*   (dither loads off: DTHB0 = DTHB1 high; VREF 1.00 V through 10 kOhm and EN high, as the core bench).
* Offset, per clock edge, from rising edges at VDD/2 (C later is positive):
*   offset = [C - COUT] + [CKR - CKC] - [D - CKD],
* the C path's delay less the core's own CKR-to-COUT delay (the sensing line, 4.7-6.3 ns at tt, which a code
* counts), against the D path's at code 0; each path is timed from its own clkin output, so the two equal clkin
* stages stay out (clkin_skew_ps shows them). Every part is shorter than the 10 ns period, so each edge is the
* first after the clock source's edge, except COUT's and C's, the first after this edge's CKR and COUT: C comes
* 8.5-10.3 ns after the clock edge, after the next one at 85 C.
* Start (as the pi bench): short open-loop runs find the VCTRL that puts the line at 7.8 ns, then the run starts
* there by .ic with a 0.3 ns reset pulse; the DLL is in FINE (after FAST and COARSE) by cycle j0 = 35. The
* regulator starts from VREG held at 1.0 V (below) and recovers from the line's start while the DLL locks (about
* 350 ns; the core bench's 700 ns holds the core's own delay to 1 ps, but the offset leaves that delay out and sees
* VREG only through the edges at the core's two ports). The bench shows it: 8 cycles from j0, figures from the last
* 4, and offset_drift_ps is the offset's mean over the last 4 less that over the first 4.
* Prints offset_lsb (worst magnitude of the last 4 cycles, LSB = 10 ns / 512), offset_ps (their mean, signed),
* offset_drift_ps, and means over the last 4 cycles: dpath_ps (D - CKD), cpath_ps (C - COUT + CKR - CKC),
* rcell_ps (CKR - CKC), xl0_ps (TAP0 - CKD), clkin_skew_ps (CKC - CKD), core_ns (COUT - CKR), vreg_v; cpath_uw
* (cpath's supply over the 8 cycles) and lock_error_ps (TAP16 against the period, last cycle before j0). No figure
* unless FINE is on at j0.
* Dropped: bbpd_offset_ps. The stand-in's second clock moved C against D; in the sensor C and D share the clock and
* sit the core's 4.7-6.3 ns apart at code 0, so bbpd_m's decision point has no sweep here.
* Cost (tt, one thread, machine loaded): 23-31 min wall a run, of which the search's short runs take about 6 min.
* Run at tt at -20, 30 and 85 C (signoff supplies the temperature, and the cells in place of the includes).
.param vdd=1.2
.param vc0=0.7 trst=0.3n j0=35 ncy=8
* the run ends 14 ns after the last measured cycle's edge, whose C comes up to 10.3 ns after it (tt, 85 C)
.param tstop={2n + 10n*(j0 + ncy) + 4n}
.include ../spice/clkin.spice
.include ../spice/rdll.spice
.include ../spice/tapmux.spice
.include ../spice/pi.spice
.include ../spice/rcell.spice
.include ../spice/core.spice
.include ../spice/cpath.spice
* supplies, each block group on its own source for its power: clkin and rdll, the D path (tapmux, pi), rcell and
* core, cpath, and the bench's select levels
vdl vdl 0 {vdd}
vdp vdp 0 {vdd}
vcr vcr 0 {vdd}
vcp vcp 0 {vdd}
vaux vaux 0 {vdd}
* CLK as the sensor bench drives it: pulse source with 60 ps edges through 50 Ohm
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 clk 50
* reset (DLL_RST): a short pulse (trst) through 50 Ohm with a 100 ps edge clears the flops; the DLL starts near
* lock (.ic)
vrst rst0 0 pwl(0 {vdd} {trst} {vdd} {trst+100p} 0)
rrst rst0 rst 50
.ic v(vctrl)={vc0}
* The operating point: with the 8u-PMOS sensing cell, gmin and source stepping lost it at tt, -20 C (timestep too
* small at the first point) for VCTRL at 0.5-0.7 V, with or without start guesses and 1 TOhm shunts. Holding VREG at
* its 1.0 V target for the operating point as well converges at every VCTRL from 0.42 to 0.9 V (operating-point
* runs of this deck, hand runs); the regulator then holds VREG from the first time step.
.ic v(vreg)=1.0
xclk clk vdl ckd ckc vdl 0 clkin
xdll ckd rst vdl tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctrl vpb bbpd win fine vdl 0 rdll
* D path at code 0: tapmux with SE0 and SO0 on (static selects), pi with every segment on EV (every W low)
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vaux 0 0 0 0 0 0 0 0 vaux 0 0 0 0 0 0 0 vctrl vpb ev od vdp 0 tapmux
xpi ev od 0 0 0 0 0 0 0 0 0 0 d vdp 0 pi
* C path: rcell on the DLL's VCTRL and VPB; the core on tap 8 (MS8 high, MSB8 low; the other MSk low, MSBk high),
* EN high, VREF 1.00 V through 10 kOhm; cpath with its dither loads off (DTHB0 = DTHB1 high), RST = DLL_RST
vref vr 0 1.0
rref vr vref 10k
xrc ckc ckr vctrl vpb vcr 0 rcell
xcore ckr vref vaux 0 0 vaux 0 0 0 cout vreg vcr 0 core
xcp cout d vaux vaux rst vctrl vpb early vcp 0 cpath
.save v(vaux) v(tap0) v(tap4) v(tap16) v(fine) v(ckd) v(ckc) v(ckr) v(cout) v(xcp.c) v(d) v(vreg) i(vcp)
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
* ---- 2. the run: lock, then 8 cycles from j0 ----
alterparam vc0=$vb
reset
run
* j0 and ncy as the .param line
let j0 = 35
let ncy = 8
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
* each cycle k: the clock source's edge at tw; every delay is one trig/targ measure (kept to 1 fs; a time from a
* 'when' measure is kept to 7 digits, 0.1 ps at 400 ns), each edge the first rising one after tw, except COUT's and
* C's, the first after this edge's CKR and COUT (at 85 C C comes after the next clock edge)
let dp = vector(ncy)
let cp = vector(ncy)
let rc = vector(ncy)
let xl = vector(ncy)
let sk = vector(ncy)
let co = vector(ncy)
let vr = vector(ncy)
let bad = 0
let k = 0
while k < ncy
  let tw = 2n + 10n*(j0 + k)
  meas tran ekr when v(ckr)=vh rise=1 td=tw
  meas tran eco when v(cout)=vh rise=1 td=ekr
  meas tran mdp trig v(ckd) val=vh rise=1 td=tw targ v(d) val=vh rise=1 td=tw
  meas tran mrc trig v(ckc) val=vh rise=1 td=tw targ v(ckr) val=vh rise=1 td=tw
  meas tran mco trig v(ckr) val=vh rise=1 td=tw targ v(cout) val=vh rise=1 td=ekr
  meas tran mcc trig v(cout) val=vh rise=1 td=ekr targ v(xcp.c) val=vh rise=1 td=eco
  meas tran mxl trig v(ckd) val=vh rise=1 td=tw targ v(tap0) val=vh rise=1 td=tw
  meas tran msk trig v(ckd) val=vh rise=1 td=tw targ v(ckc) val=vh rise=1 td=tw
  meas tran evr find v(vreg) at=tw
  * every part of either path lies within one period; outside it the edges were paired wrongly
  if (mdp <= 0) | (mdp >= 10n) | (mrc <= 0) | (mrc >= 10n) | (mco <= 0) | (mco >= 10n) | (mcc <= 0) | (mcc >= 10n)
    let bad = 1
  end
  let dp[k] = mdp
  let rc[k] = mrc
  let cp[k] = mcc + mrc
  let xl[k] = mxl
  let sk[k] = msk
  let co[k] = mco
  let vr[k] = evr
  let ok = (cp[k] - dp[k])*1e12
  let jk = j0 + k
  echo "cycle $&jk: offset $&ok ps, VREG $&evr V"
  let k = k + 1
end
let off = cp - dp
* figures: means (and the worst offset) over the last four cycles; the drift is the offset's mean over them less
* that over the first four, rounded to 0.01 ps
let offl = vector(4)
let offe = vector(4)
let dpl = vector(4)
let cpl = vector(4)
let rcl = vector(4)
let xll = vector(4)
let skl = vector(4)
let col = vector(4)
let vrl = vector(4)
let k = 0
while k < 4
  let offe[k] = off[k]
  let offl[k] = off[k + 4]
  let dpl[k] = dp[k + 4]
  let cpl[k] = cp[k + 4]
  let rcl[k] = rc[k + 4]
  let xll[k] = xl[k + 4]
  let skl[k] = sk[k + 4]
  let col[k] = co[k + 4]
  let vrl[k] = vr[k + 4]
  let k = k + 1
end
let offset_ps = mean(offl)*1e12
let offset_lsb = vecmax(abs(offl))/19.53125p
let offset_drift_ps = floor((mean(offl) - mean(offe))*1e14 + 0.5)/100
let dpath_ps = mean(dpl)*1e12
let cpath_ps = mean(cpl)*1e12
let rcell_ps = mean(rcl)*1e12
let xl0_ps = mean(xll)*1e12
let clkin_skew_ps = mean(skl)*1e12
let core_ns = mean(col)*1e9
let vreg_v = mean(vrl)
let t1 = 2n + 10n*j0
let t2 = 2n + 10n*(j0 + ncy)
meas tran icp avg i(vcp) from=t1 to=t2
let cpath_uw = -icp*2*vh*1e6
if bad > 0
  echo "paths: an edge of the offset cycles was paired outside one period; no figures"
else
  if fin > vh
    echo "offset_lsb = $&offset_lsb"
    echo "offset_ps = $&offset_ps"
    echo "offset_drift_ps = $&offset_drift_ps"
    echo "dpath_ps = $&dpath_ps"
    echo "cpath_ps = $&cpath_ps"
    echo "rcell_ps = $&rcell_ps"
    echo "xl0_ps = $&xl0_ps"
    echo "clkin_skew_ps = $&clkin_skew_ps"
    echo "core_ns = $&core_ns"
    echo "vreg_v = $&vreg_v"
    echo "cpath_uw = $&cpath_uw"
  else
    echo "paths: the DLL was not in FINE when the measurement began; no figures"
  end
end
.endc
.end
