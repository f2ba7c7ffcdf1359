dither: the C path's four dither steps (DTHB = 11, 10, 01, 00) behind the locked reference DLL
* R7. The C path (cpath) is fed as in the paths bench (a replica of the DLL's first cell, on a clock chain equal
* to the D clock's), and bbpd_m's other input D comes from the D path at code 0 (tapmux, pi), so both of bbpd_m's
* inputs see their real edges. The dither lines DTHB1 DTHB0 are bench sources (100 ps edges, 100 Ohm), switched 3.3 ns
* after the TAP0 edge, while the C path is settled: states 11, 10, 01, 00 (steps 0..3), two cycles each, in two
* rounds (16 cycles after lock).
* Each cycle's C-path delay is taken against the D path of the same cycle, ((C - COUT) - (D - TAP0)), so the DLL's
* FINE dither on the shapers' bias cancels; each step is the mean of its four cycles less step 0's.
* Start: as the pi bench (short open-loop runs find the VCTRL start value; .ic; a 0.3 ns reset pulse; lock).
* Prints dither_step_lsb_1..3 (against step 0, in LSB of 19.53 ps), dither_err_lsb (worst error against 1/4, 1/2,
* 3/4 LSB), dither_spread_lsb (largest difference between two cycles of one state), cpath_uw, lock_error_ps.
.param vdd=1.2
.param vc0=0.7 trst=0.3n
.param tstop={2n + 10n*51 + 5n}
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
xdll ckd rst vdl tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctrl vpb bbpd win fine vdl 0 rdll
* D path at code 0: tapmux with SE0 and SO0 on (static selects), pi with every segment on EV (every W low)
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vaux 0 0 0 0 0 0 0 0 vaux 0 0 0 0 0 0 0 vctrl vpb ev od vdp 0 tapmux
xpi ev od 0 0 0 0 0 0 0 0 0 0 d vdp 0 pi
* zero-length stand-in for the sensing line: a second clock chain (as the D clock's) into a replica of the DLL's
* first cell XL0 on the same VCTRL and VPB, whose tap buffer drives COUT: the kind of edge that TAP0 has. As XL0,
* the replica's chain output drives a second cell (outputs open), and COUT carries TAP0's flop-path inverter
* besides the C path's mux leaf
* the C clock: as the D clock
vcs cs0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rcs cs0 cs1 50
xcs1 cs2 cs1 vaux 0 sg13g2_inv_2
xcs2 cks cs2 vaux 0 sg13g2_inv_2
xr0 cks cr0 cout vctrl vpb vaux 0 dcell
xr1 cr0 cr1 cr1t vctrl vpb vaux 0 dcell
xrq crq cout vaux 0 sg13g2_inv_1
xcp cout d dthb0 dthb1 rst vctrl vpb early vcp 0 cpath
* dither lines: DTHB0 low for steps 1 and 3, DTHB1 low for steps 2 and 3 (states per cycle: 0 0 1 1 2 2 3 3 0 0 1 1 2 2 3 3)
vdthb0 dthb0s 0 pwl(0 {vdd} {-4n + 10n*37} {vdd} {-3.9n + 10n*37} 0 {-4n + 10n*39} 0 {-3.9n + 10n*39} {vdd} {-4n + 10n*41} {vdd} {-3.9n + 10n*41} 0 {-4n + 10n*43} 0 {-3.9n + 10n*43} {vdd} {-4n + 10n*45} {vdd} {-3.9n + 10n*45} 0 {-4n + 10n*47} 0 {-3.9n + 10n*47} {vdd} {-4n + 10n*49} {vdd} {-3.9n + 10n*49} 0)
rdthb0 dthb0s dthb0 100
vdthb1 dthb1s 0 pwl(0 {vdd} {-4n + 10n*39} {vdd} {-3.9n + 10n*39} 0 {-4n + 10n*43} 0 {-3.9n + 10n*43} {vdd} {-4n + 10n*47} {vdd} {-3.9n + 10n*47} 0)
rdthb1 dthb1s dthb1 100
.save v(vaux) v(tap0) v(tap4) v(tap16) v(fine) v(d) v(cout) v(xcp.c) i(vcp)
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
* ---- 2. the bench ----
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
let ncy = 16
let st = vector(ncy)
let dd = vector(ncy)
let k = 0
while k < ncy
  let st[k] = floor(k/2) - 4*floor(k/8)
  let tw = 2n + 10n*(j0 + k)
  meas tran dt0 when v(tap0)=vh rise=1 td=tw
  meas tran dd0 when v(d)=vh rise=1 td=dt0
  meas tran dcu when v(cout)=vh rise=1 td=tw
  meas tran dc0 when v(xcp.c)=vh rise=1 td=dcu
  let dd[k] = (dc0 - dcu) - (dd0 - dt0)
  let k = k + 1
end
let sm = 0*vector(4)
let smin = 0*vector(4) + 1
let smax = 0*vector(4) - 1
let k = 0
while k < ncy
  let ix = st[k]
  let sm[ix] = sm[ix] + dd[k]/(ncy/4)
  if dd[k] < smin[ix]
    let smin[ix] = dd[k]
  end
  if dd[k] > smax[ix]
    let smax[ix] = dd[k]
  end
  let k = k + 1
end
let lsb = 19.53125p
let dither_step_lsb_1 = (sm[1] - sm[0])/lsb
let dither_step_lsb_2 = (sm[2] - sm[0])/lsb
let dither_step_lsb_3 = (sm[3] - sm[0])/lsb
let e1 = abs(dither_step_lsb_1 - 0.25)
let e2 = abs(dither_step_lsb_2 - 0.5)
let e3 = abs(dither_step_lsb_3 - 0.75)
let dither_err_lsb = e1
if e2 > dither_err_lsb
  let dither_err_lsb = e2
end
if e3 > dither_err_lsb
  let dither_err_lsb = e3
end
let dither_spread_lsb = vecmax(smax - smin)/lsb
let t1 = 2n + 10n*j0
let t2 = 2n + 10n*(j0 + ncy)
meas tran icp avg i(vcp) from=t1 to=t2
let cpath_uw = -icp*2*vh*1e6
let cycle_ps = dd*1e12
print st cycle_ps
if fin > vh
  echo "dither_step_lsb_1 = $&dither_step_lsb_1"
  echo "dither_step_lsb_2 = $&dither_step_lsb_2"
  echo "dither_step_lsb_3 = $&dither_step_lsb_3"
  echo "dither_err_lsb = $&dither_err_lsb"
  echo "dither_spread_lsb = $&dither_spread_lsb"
  echo "cpath_uw = $&cpath_uw"
else
  echo "dither: the DLL was not in FINE when the steps began; no figures"
end
.endc
.end
