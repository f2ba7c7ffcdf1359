dll: the reference DLL (rdll) from a supply ramp and DLL_RST to lock
* Supplies ramp from 0 to vdd in 2 ns, so the run starts from the all-zero state (no operating point to find).
* CKD: a 100 MHz pulse (60 ps edges, 50 Ohm) through two sg13g2_inv_2, as clkin. DLL_RST as the controller's bridge
* gives it: high with the supply, falls at 42.1 ns (100 ps after the fourth CLK edge at 42 ns) with a 100 ps edge.
* Loads as in the sensor: every tap drives one tapmux switch (cells/tg) on the shared even or odd mux node (TAP8 and
* TAP9 selected); VCTRL/VPB bias three edge shapers (cells/shaper: the two of tapmux on the mux nodes, the C path's
* on the rcell's tap) and the rcell, a dcell as the DLL's first cell with its own input stage (R13).
* The flags go to the controller's bridges (no load). The deck's control section reads BBPD, WIN and FINE at each
* CLK edge and applies the controller's lock rule (rtl/README.md, "Start and lock"; rtl/sertel_ctrl.sv): two
* synchroniser flops, blanking until the 4th edge after DLL_RST fell, then at each edge the history of the last 16
* BBPD alternations, cleared where FINE or WIN reads 0; LOCKED at the edge where it holds 4.
* D of each cycle is the line measured as 16 tap spacings (TAP0 to TAP1, ..., TAP15 to TAP16 of the same edge, each
* hop shorter than T), so a line of two periods reads as about 20 ns, never as 10.
* Prints lock_error_ps (worst |D - T| over the cycles launched from LOCKED to the end; 10000 if LOCKED never rises,
* with the last cycle's error as last_cycle_error_ps), lock_cycles (CLK edges from
* DLL_RST's fall to LOCKED; 999 if none), min_delay_ns (D of the edge launched at DLL_RST's fall, the delay that
* DLL_RST sets), the steps of each gear at TAP16 (least and largest), tap_spacing_max_err_ps and power_uw.
.include ../spice/rdll.spice
.include ../build/xschem/tg.spice
.include ../build/xschem/shaper.spice
.param vdd=1.2
* 1.0 us: about 96 cycles after DLL_RST, so a lock later than the 70-cycle budget still shows its error (lock_cycles
* prints the count against that budget)
.param tstop=1.0u
vdut vddd 0 pwl(0 0 2n {vdd})
vdrv vdda 0 pwl(0 0 2n {vdd})
* clock: pulse source with 50 Ohm and 60 ps edges, then two kit inverters (the input stage's edge)
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 ck1 50
xck1 ck2 ck1 vdda 0 sg13g2_inv_2
xck2 ckd ck2 vdda 0 sg13g2_inv_2
* the replica input stage and the rcell of the C path (R13)
xcr1 cr2 ck1 vdda 0 sg13g2_inv_2
xcr2 ckr cr2 vdda 0 sg13g2_inv_2
xrc ckr rco rct vctrl vpb vddd 0 dcell
* DLL_RST: high with the supply, falls 100 ps after the CLK edge at 42 ns (4 cycles after the first edge)
vrst rst0 0 pwl(0 0 2n {vdd} 42.1n {vdd} 42.2n 0)
rrst rst0 rst 50
xdut ckd rst tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctrl vpb bbpd win fine vddd 0 rdll
* tapmux load: one switch per tap; TAP8 and TAP9 selected (a mid-line code), the rest off
xg0 tap0 muxe 0 vdda vdda 0 tg
xg1 tap1 muxo 0 vdda vdda 0 tg
xg2 tap2 muxe 0 vdda vdda 0 tg
xg3 tap3 muxo 0 vdda vdda 0 tg
xg4 tap4 muxe 0 vdda vdda 0 tg
xg5 tap5 muxo 0 vdda vdda 0 tg
xg6 tap6 muxe 0 vdda vdda 0 tg
xg7 tap7 muxo 0 vdda vdda 0 tg
xg8 tap8 muxe vdda 0 vdda 0 tg
xg9 tap9 muxo vdda 0 vdda 0 tg
xg10 tap10 muxe 0 vdda vdda 0 tg
xg11 tap11 muxo 0 vdda vdda 0 tg
xg12 tap12 muxe 0 vdda vdda 0 tg
xg13 tap13 muxo 0 vdda vdda 0 tg
xg14 tap14 muxe 0 vdda vdda 0 tg
xg15 tap15 muxo 0 vdda vdda 0 tg
xg16 tap16 muxe 0 vdda vdda 0 tg
* the three edge shapers on VCTRL/VPB, each loaded by a kit inverter (stand-in for the interpolator's input)
xse muxe vctrl vpb sev vddd 0 shaper
xso muxo vctrl vpb sod vddd 0 shaper
xsc rct vctrl vpb scp vddd 0 shaper
xle sevb sev vddd 0 sg13g2_inv_1
xlo sodb sod vddd 0 sg13g2_inv_1
xlc scpb scp vddd 0 sg13g2_inv_1
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12)
+ v(tap13) v(tap14) v(tap15) v(tap16) v(bbpd) v(win) v(fine) v(vctrl) v(xdut.c) v(xdut.done) v(xdut.bb) v(vddd) i(vdut)
* KLU: about 8% faster on these decks, edges within 1 ps (tool notes); transient only
.options klu
.tran 100p {tstop}
.control
run
let vdv = v(vddd)[length(time)-1]
let vh = 0.5*vdv
let tend = time[length(time)-1]
let tper = 10n
let lsb = tper/512
* ---- the line, cycle by cycle: D as 16 tap spacings, and the pump state just after each TAP0 edge
let ncyc = floor((tend - 2n - 25n)/tper)
let dk = vector(ncyc)
let tk = vector(ncyc)
let gk = vector(ncyc)
let k = 0
while k < ncyc
  let kk = k + 1
  meas tran tz when v(tap0)=$&vh rise=$&kk
  let tprev = tz
  let n = 1
  while n < 17
    meas tran tnz when v(tap$&n)=$&vh rise=1 td=$&tprev
    let tprev = tnz
    let n = n + 1
  end
  let ts = tz + 1n
  meas tran cz find v(xdut.c) at=$&ts
  meas tran fz find v(fine) at=$&ts
  meas tran dz find v(xdut.done) at=$&ts
  meas tran wz find v(win) at=$&ts
  meas tran bz find v(xdut.bb) at=$&ts
  let tk[k] = tz
  let dk[k] = tprev - tz
  let gk[k] = 0
  if (dz gt vh) & (cz lt vh) & (wz lt vh)
    let gk[k] = 1
  end
  if (cz gt vh) & (fz lt vh) & (bz gt vh)
    let gk[k] = 2
  end
  if fz gt vh
    let gk[k] = 3
  end
  if tk[k] > tend - 25n
    let ncyc = k
  end
  let k = k + 1
end
* ---- the controller's lock rule on the flags read at each CLK edge (ck0 crosses vh at 2n + 30p + j*T)
let nclk = floor((tend - 3n)/tper)
let bbr = vector(nclk)*0
let wir = vector(nclk)*0
let fir = vector(nclk)*0
let j = 0
while j < nclk
  let tc = 2n + 30p + j*tper
  meas tran xb find v(bbpd) at=$&tc
  meas tran xw find v(win) at=$&tc
  meas tran xf find v(fine) at=$&tc
  let bbr[j] = xb gt vh
  let wir[j] = xw gt vh
  let fir[j] = xf gt vh
  let j = j + 1
end
* DLL_RST falls after edge j0 = 4 (42 ns); edges j0+1..j0+3 blank; from j0+4 the history counts at edge j the
* samples taken at edges j-2 (s2) and j-3 (s3).
let j0 = 4
let hist = vector(16)*0
let jlock = -1
let j = j0 + 4
while (j < nclk) & (jlock < 0)
  if (fir[j-2] gt 0.5) & (wir[j-2] gt 0.5)
    let m = 15
    while m > 0
      let hist[m] = hist[m-1]
      let m = m - 1
    end
    let hist[0] = abs(bbr[j-2] - bbr[j-3])
  else
    let hist = vector(16)*0
  end
  let nalt = 0
  let m = 0
  while m < 16
    let nalt = nalt + hist[m]
    let m = m + 1
  end
  if nalt ge 4
    let jlock = j
  end
  let j = j + 1
end
let lock_cycles = 999
let tlock = tend
if jlock > 0
  let lock_cycles = jlock - j0
  let tlock = 2n + jlock*tper
end
* ---- lock error: worst |D - T| over the cycles launched from LOCKED on (10000 ps if LOCKED never rises)
let lerr = abs(dk[ncyc-1] - tper)
let nl = 0
let k = 0
while k < ncyc
  if tk[k] ge tlock
    if nl eq 0
      let lerr = 0
    end
    if abs(dk[k] - tper) > lerr
      let lerr = abs(dk[k] - tper)
    end
    let nl = nl + 1
  end
  let k = k + 1
end
let lock_error_ps = lerr*1e12
* no LOCKED by the controller's rule: the DLL has not locked, whatever its last cycle reads (the row fails)
if jlock < 0
  let last_cycle_error_ps = lerr*1e12
  let lock_error_ps = 10000
end
let cycles_after_lock = nl
* ---- the delay that DLL_RST sets: the edge launched by the CLK edge at 42 ns (first TAP0 rise after 42 ns)
let kr = 0
while tk[kr] < 42n
  let kr = kr + 1
end
let min_delay_ns = dk[kr]*1e9
let vctrl_lock_v = v(vctrl)[length(time)-1]
* ---- steps: D(k+1)-D(k) for cycles whose pump state is the same at k-1, k and k+1 (gear changes left out)
let smin = vector(4)*0 + 1
let smax = vector(4)*0 - 1
let k = 1
while k < ncyc - 1
  let g = gk[k]
  if (gk[k-1] eq g) & (gk[k+1] eq g) & (g gt 0)
    let s = dk[k+1] - dk[k]
    if g eq 3
      let s = abs(s)
    end
    if s < smin[g]
      let smin[g] = s
    end
    if s > smax[g]
      let smax[g] = s
    end
  end
  let k = k + 1
end
let fast_step_ps = smin[1]*1e12
let fast_step_max_ps = smax[1]*1e12
let coarse_step_ps = smin[2]*1e12
let coarse_step_max_ps = smax[2]*1e12
let fine_step_max_ps = smax[3]*1e12
* ---- tap spacing in the last full cycle
let t0l = tk[ncyc-1]
let tprev = t0l
let spmax = 0
let n = 1
while n < 17
  meas tran tnz when v(tap$&n)=$&vh rise=1 td=$&tprev
  let e = abs(tnz - tprev - tper/16)
  if e > spmax
    let spmax = e
  end
  let tprev = tnz
  let n = n + 1
end
let tap_spacing_max_err_ps = spmax*1e12
let tpw = tend - 100n
meas tran ivdd avg i(vdut) from=$&tpw to=$&tend
let power_uw = -ivdd*vdv*1e6
echo "lock_error_ps = $&lock_error_ps"
echo "lock_cycles = $&lock_cycles"
if jlock < 0
  echo "last_cycle_error_ps = $&last_cycle_error_ps"
end
echo "cycles_after_lock = $&cycles_after_lock"
echo "min_delay_ns = $&min_delay_ns"
echo "vctrl_lock_v = $&vctrl_lock_v"
echo "fast_step_ps = $&fast_step_ps"
echo "fast_step_max_ps = $&fast_step_max_ps"
echo "coarse_step_ps = $&coarse_step_ps"
echo "coarse_step_max_ps = $&coarse_step_max_ps"
echo "fine_step_max_ps = $&fine_step_max_ps"
echo "tap_spacing_max_err_ps = $&tap_spacing_max_err_ps"
echo "power_uw = $&power_uw"
print tk dk gk > dll_cycles.txt
print bbr wir fir > dll_flags.txt
.endc
.end
