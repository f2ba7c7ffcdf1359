pi: the interpolator's 33 steps at code n = 0 behind the locked reference DLL and the tap multiplexer
* The locked rdll (clock and reset as in the dll bench) drives tapmux at n = 0 (SE0 and SO0 on: TAP0 to the even
* node, TAP1 to the odd node, every other switch off), and pi turns EV and OD into D. D is loaded by its next
* stage, the C path's bbpd_m: a real cpath instance whose line input COUT is held low (its shaper and pi_rep also
* load VCTRL and VPB as in the sensor). The ten segment selects W0-W9 are bench sources, 100 ps edges through
* 100 Ohm, stepping k = 0..32 through the controller's map one clock cycle at a time after lock: each change comes
* 3.3 ns after the TAP0 edge that closes the step before, while EV, OD and X are settled, so each TAP0 rising edge
* of cycle j0 + k carries step k.
* Start: to save simulated time the DLL starts near its lock point. The control section first finds, with short
* runs of the same circuit (four of the DLL's cells, TAP0 -> TAP4, on the first edge, before the gear starts), the
* VCTRL initial value that puts the line at 7.8 ns; the bench then runs from there with .ic: a 0.3 ns reset pulse
* clears the flops, the gear runs FAST, COARSE, FINE and locks, and the steps start at cycle j0.
* The bench prints lock_error_ps (TAP16 against the next TAP0, last cycle before the steps) and checks FINE.
* Each step's delay is D's rising edge minus TAP0's rising edge of the same cycle, so the DLL's FINE dither (a
* few ps at TAP16, 1/16 of it at TAP1) stays out of the figures. LSB = tap_ps / 32, tap_ps the measured TAP1 - TAP0.
* Prints inl_lsb, dnl_lsb (worst magnitudes against the end-point line), monotonic (1 if every step is later than
* the one before), span_ps (D at k = 32 minus k = 0), tap_ps, mux_skew_ps (odd path TAP1 -> OD minus even path
* TAP0 -> EV, at the ramps' mid-points, mean of the 33 steps), ramp_ns (shorter of the EV and OD 10-90% falls, the
* edges that make D's rising edge), ramp_rise_ns, tapmux_uw, pi_uw, lock_error_ps; ngspice's rusage at the end.
.include ../spice/rdll.spice
.include ../spice/tapmux.spice
.include ../spice/pi.spice
.include ../spice/cpath.spice
.param vdd=1.2
.param vc0=0.7 trst=0.3n j0=35
.param tstop={2n + 10n*(j0 + 33) + 5n}
* supplies: the DLL, the tapmux and the pi each on a source of their own, for their powers
vdl vdl 0 {vdd}
vtm vtm 0 {vdd}
vpi vpi 0 {vdd}
vaux vaux 0 {vdd}
* clock: pulse source with 50 Ohm and 60 ps edges, then two kit inverters (the input stage's edge)
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 ck1 50
xck1 ck2 ck1 vaux 0 sg13g2_inv_2
xck2 ckd ck2 vaux 0 sg13g2_inv_2
* reset: a short pulse (trst) through 50 Ohm with a 100 ps edge clears the flops; the DLL starts near lock (.ic)
vrst rst0 0 pwl(0 {vdd} {trst} {vdd} {trst+100p} 0)
rrst rst0 rst 50
.ic v(vctrl)={vc0}
xdll ckd rst vdl tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctrl vpb bbpd win fine vdl 0 rdll
* select lines at n = 0 (static): SE0, SO0 on; the controller's bridges are static here
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vaux 0 0 0 0 0 0 0 0 vaux 0 0 0 0 0 0 0 vctrl vpb ev od vtm 0 tapmux
* weights: the controller's map for step k (c = k at n = 0): a = min(k/4, 7) of W0-W6 high, then W7 for b = k - 4a
* of 1, W7 W8 for 2, W7 W9 for 3, W7 W8 W9 for 4 (k = 32); each change 3.3 ns after the TAP0 edge that closes the
* step before (100 ps edges, 100 Ohm); pi makes W and WB with its own kit gates (R18)
vw0 w0s 0 pwl(0 0 {6n + 10n*(j0 + 3)} 0 {6.1n + 10n*(j0 + 3)} {vdd})
rw0 w0s w0 100
vw1 w1s 0 pwl(0 0 {6n + 10n*(j0 + 7)} 0 {6.1n + 10n*(j0 + 7)} {vdd})
rw1 w1s w1 100
vw2 w2s 0 pwl(0 0 {6n + 10n*(j0 + 11)} 0 {6.1n + 10n*(j0 + 11)} {vdd})
rw2 w2s w2 100
vw3 w3s 0 pwl(0 0 {6n + 10n*(j0 + 15)} 0 {6.1n + 10n*(j0 + 15)} {vdd})
rw3 w3s w3 100
vw4 w4s 0 pwl(0 0 {6n + 10n*(j0 + 19)} 0 {6.1n + 10n*(j0 + 19)} {vdd})
rw4 w4s w4 100
vw5 w5s 0 pwl(0 0 {6n + 10n*(j0 + 23)} 0 {6.1n + 10n*(j0 + 23)} {vdd})
rw5 w5s w5 100
vw6 w6s 0 pwl(0 0 {6n + 10n*(j0 + 27)} 0 {6.1n + 10n*(j0 + 27)} {vdd})
rw6 w6s w6 100
vw7 w7s 0 pwl(0 0 {6n + 10n*(j0 + 0)} 0 {6.1n + 10n*(j0 + 0)} {vdd}
+ {6n + 10n*(j0 + 3)} {vdd} {6.1n + 10n*(j0 + 3)} 0 {6n + 10n*(j0 + 4)} 0 {6.1n + 10n*(j0 + 4)} {vdd}
+ {6n + 10n*(j0 + 7)} {vdd} {6.1n + 10n*(j0 + 7)} 0 {6n + 10n*(j0 + 8)} 0 {6.1n + 10n*(j0 + 8)} {vdd}
+ {6n + 10n*(j0 + 11)} {vdd} {6.1n + 10n*(j0 + 11)} 0 {6n + 10n*(j0 + 12)} 0 {6.1n + 10n*(j0 + 12)} {vdd}
+ {6n + 10n*(j0 + 15)} {vdd} {6.1n + 10n*(j0 + 15)} 0 {6n + 10n*(j0 + 16)} 0 {6.1n + 10n*(j0 + 16)} {vdd}
+ {6n + 10n*(j0 + 19)} {vdd} {6.1n + 10n*(j0 + 19)} 0 {6n + 10n*(j0 + 20)} 0 {6.1n + 10n*(j0 + 20)} {vdd}
+ {6n + 10n*(j0 + 23)} {vdd} {6.1n + 10n*(j0 + 23)} 0 {6n + 10n*(j0 + 24)} 0 {6.1n + 10n*(j0 + 24)} {vdd}
+ {6n + 10n*(j0 + 27)} {vdd} {6.1n + 10n*(j0 + 27)} 0 {6n + 10n*(j0 + 28)} 0 {6.1n + 10n*(j0 + 28)} {vdd})
rw7 w7s w7 100
vw8 w8s 0 pwl(0 0 {6n + 10n*(j0 + 1)} 0 {6.1n + 10n*(j0 + 1)} {vdd}
+ {6n + 10n*(j0 + 2)} {vdd} {6.1n + 10n*(j0 + 2)} 0 {6n + 10n*(j0 + 5)} 0 {6.1n + 10n*(j0 + 5)} {vdd}
+ {6n + 10n*(j0 + 6)} {vdd} {6.1n + 10n*(j0 + 6)} 0 {6n + 10n*(j0 + 9)} 0 {6.1n + 10n*(j0 + 9)} {vdd}
+ {6n + 10n*(j0 + 10)} {vdd} {6.1n + 10n*(j0 + 10)} 0 {6n + 10n*(j0 + 13)} 0 {6.1n + 10n*(j0 + 13)} {vdd}
+ {6n + 10n*(j0 + 14)} {vdd} {6.1n + 10n*(j0 + 14)} 0 {6n + 10n*(j0 + 17)} 0 {6.1n + 10n*(j0 + 17)} {vdd}
+ {6n + 10n*(j0 + 18)} {vdd} {6.1n + 10n*(j0 + 18)} 0 {6n + 10n*(j0 + 21)} 0 {6.1n + 10n*(j0 + 21)} {vdd}
+ {6n + 10n*(j0 + 22)} {vdd} {6.1n + 10n*(j0 + 22)} 0 {6n + 10n*(j0 + 25)} 0 {6.1n + 10n*(j0 + 25)} {vdd}
+ {6n + 10n*(j0 + 26)} {vdd} {6.1n + 10n*(j0 + 26)} 0 {6n + 10n*(j0 + 29)} 0 {6.1n + 10n*(j0 + 29)} {vdd}
+ {6n + 10n*(j0 + 30)} {vdd} {6.1n + 10n*(j0 + 30)} 0 {6n + 10n*(j0 + 31)} 0 {6.1n + 10n*(j0 + 31)} {vdd})
rw8 w8s w8 100
vw9 w9s 0 pwl(0 0 {6n + 10n*(j0 + 2)} 0 {6.1n + 10n*(j0 + 2)} {vdd}
+ {6n + 10n*(j0 + 3)} {vdd} {6.1n + 10n*(j0 + 3)} 0 {6n + 10n*(j0 + 6)} 0 {6.1n + 10n*(j0 + 6)} {vdd}
+ {6n + 10n*(j0 + 7)} {vdd} {6.1n + 10n*(j0 + 7)} 0 {6n + 10n*(j0 + 10)} 0 {6.1n + 10n*(j0 + 10)} {vdd}
+ {6n + 10n*(j0 + 11)} {vdd} {6.1n + 10n*(j0 + 11)} 0 {6n + 10n*(j0 + 14)} 0 {6.1n + 10n*(j0 + 14)} {vdd}
+ {6n + 10n*(j0 + 15)} {vdd} {6.1n + 10n*(j0 + 15)} 0 {6n + 10n*(j0 + 18)} 0 {6.1n + 10n*(j0 + 18)} {vdd}
+ {6n + 10n*(j0 + 19)} {vdd} {6.1n + 10n*(j0 + 19)} 0 {6n + 10n*(j0 + 22)} 0 {6.1n + 10n*(j0 + 22)} {vdd}
+ {6n + 10n*(j0 + 23)} {vdd} {6.1n + 10n*(j0 + 23)} 0 {6n + 10n*(j0 + 26)} 0 {6.1n + 10n*(j0 + 26)} {vdd}
+ {6n + 10n*(j0 + 27)} {vdd} {6.1n + 10n*(j0 + 27)} 0 {6n + 10n*(j0 + 30)} 0 {6.1n + 10n*(j0 + 30)} {vdd})
rw9 w9s w9 100
xpi ev od w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 d vpi 0 pi
* D's next stage: the C path's bbpd_m (a real cpath; COUT held low, dither lines high)
xcp 0 d vaux vaux rst vctrl vpb early vaux 0 cpath
.save v(vaux) v(ckd) v(tap0) v(tap1) v(tap4) v(tap16) v(ev) v(od) v(d) v(fine) i(vtm) i(vpi)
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
* ---- 2. the bench: lock from there, then the 33 steps ----
alterparam vc0=$vb
reset
run
let vh = 0.5*v(vaux)[0]
let j0 = 35
* lock: the last cycle before the steps, TAP16 against the period, and FINE
let tl = 2n + 10n*(j0 - 2)
meas tran lk0 when v(tap0)=vh rise=1 td=tl
let tl16 = lk0 + 2n
meas tran lk16 when v(tap16)=vh rise=1 td=tl16
let lock_error_ps = abs(lk16 - lk0 - 10n)*1e12
let tf = 2n + 10n*j0
meas tran fin find v(fine) at=tf
* the steps
let tk = vector(33)
let sp = vector(33)
let mk = vector(33)
let k = 0
while k < 33
  let tw = 2n + 10n*(j0 + k)
  meas tran sa when v(tap0)=vh rise=1 td=tw
  meas tran sd when v(d)=vh rise=1 td=sa
  meas tran s1 when v(tap1)=vh rise=1 td=sa
  meas tran se when v(ev)=vh fall=1 td=sa
  meas tran so when v(od)=vh fall=1 td=s1
  let tk[k] = sd - sa
  let sp[k] = s1 - sa
  let mk[k] = (so - s1) - (se - sa)
  let k = k + 1
end
let tap = mean(sp)
let lsb = tap/32
let span = tk[32] - tk[0]
let inl = 0
let dnl = 0
let mono = 1
let k = 0
while k < 33
  let e = abs(tk[k] - tk[0] - k*span/32)/lsb
  if e > inl
    let inl = e
  end
  if k < 32
    let e = abs(tk[k+1] - tk[k] - span/32)/lsb
    if e > dnl
      let dnl = e
    end
    if tk[k+1] - tk[k] <= 0
      let mono = 0
    end
  end
  let k = k + 1
end
* ramps in step 16: EV and OD 10-90 %, falling (TAP rising) and rising
let tr = 2n + 10n*(j0 + 16)
let v90 = 1.8*vh
let v10 = 0.2*vh
meas tran evf trig v(ev) val=v90 fall=1 td=tr targ v(ev) val=v10 fall=1 td=tr
meas tran odf trig v(od) val=v90 fall=1 td=tr targ v(od) val=v10 fall=1 td=tr
meas tran evr trig v(ev) val=v10 rise=1 td=tr targ v(ev) val=v90 rise=1 td=tr
meas tran odr trig v(od) val=v10 rise=1 td=tr targ v(od) val=v90 rise=1 td=tr
let ramp_ns = evf*1e9
if odf < evf
  let ramp_ns = odf*1e9
end
let ramp_rise_ns = evr*1e9
if odr < evr
  let ramp_rise_ns = odr*1e9
end
* powers over the 33 steps
let t1 = 2n + 10n*j0
let t2 = 2n + 10n*(j0 + 33)
meas tran itm avg i(vtm) from=t1 to=t2
meas tran ipi avg i(vpi) from=t1 to=t2
let tapmux_uw = -itm*2*vh*1e6
let pi_uw = -ipi*2*vh*1e6
let inl_lsb = inl
let dnl_lsb = dnl
let span_ps = span*1e12
let tap_ps = tap*1e12
let mux_skew_ps = mean(mk)*1e12
echo "lock_error_ps = $&lock_error_ps"
if fin > vh
  echo "inl_lsb = $&inl_lsb"
  echo "dnl_lsb = $&dnl_lsb"
  echo "monotonic = $&mono"
  echo "span_ps = $&span_ps"
  echo "tap_ps = $&tap_ps"
  echo "mux_skew_ps = $&mux_skew_ps"
  echo "ramp_ns = $&ramp_ns"
  echo "ramp_rise_ns = $&ramp_rise_ns"
  echo "tapmux_uw = $&tapmux_uw"
  echo "pi_uw = $&pi_uw"
else
  echo "pi: the DLL was not in FINE when the steps began; no figures"
end
let delay_ps = tk*1e12
let tap_each_ps = sp*1e12
let skew_each_ps = mk*1e12
print delay_ps tap_each_ps skew_each_ps
* the run's cost (time points, CPU) for the log
rusage all
.endc
.end
