dll: the reference DLL (rdll) behind clkin, from a supply ramp, EN and DLL_RST to lock
* Supplies ramp from 0 to vdd in 2 ns, so the run starts from the all-zero state (no operating point to find).
* CLK: a 100 MHz pulse (60 ps edges, 50 Ohm) into clkin, running from the start; clkin's stage D drives the DLL, its
* stage C the rcell. EN (the controller's VREG_EN) and DLL_RST as the controller's bridges give them (100 ps edges,
* 50 Ohm): EN low from the supply ramp (clock stopped at clkin's input, VCTRL parked), then EN and DLL_RST rise
* 100 ps after the CLK edge at 62 ns and DLL_RST falls 100 ps after the fourth edge after it (102 ns).
* Loads as in the sensor: every tap drives one tapmux switch (cells/tg) on the shared even or odd mux node (TAP8 and
* TAP9 selected); VCTRL/VPB bias three edge shapers (cells/shaper: the two of tapmux on the mux nodes, the C path's
* on the rcell's tap) and the rcell (R13).
* The flags go to the controller's bridges (no load). The deck's control section reads BBPD, WIN and FINE at each
* CLK edge and applies the controller's lock rule (rtl/README.md, "Start and lock"; rtl/sertel_ctrl.sv): two
* synchroniser flops, blanking until the 4th edge after DLL_RST fell, then at each edge the history of the last 16
* BBPD alternations, cleared where FINE or WIN reads 0; LOCKED at the edge where it holds 4. The run goes in steps of
* 10 cycles and ends 5 cycles after LOCKED, or 80 cycles after DLL_RST's fall without it (R25).
* D of each cycle is the line measured as 16 tap spacings (TAP0 to TAP1, ..., TAP15 to TAP16 of the same edge, each
* hop shorter than T), so a line of two periods reads as about 20 ns, never as 10.
* Prints lock_error_ps (worst |D - T| over the cycles launched from LOCKED to the end; 10000 if LOCKED never rises,
* with the last cycle's error as last_cycle_error_ps), lock_cycles (CLK edges from DLL_RST's fall to LOCKED; 999 if
* none by the cap), min_delay_ns (D of the edge launched at DLL_RST's fall, the delay that DLL_RST sets), the steps
* of each gear at TAP16 (least and largest), tap_spacing_max_err_ps and power_uw (rdll with its loads, from LOCKED
* to the end; the last 100 ns without LOCKED).
.include ../spice/clkin.spice
.include ../spice/rdll.spice
.include ../spice/rcell.spice
.include ../build/xschem/tg.spice
.include ../build/xschem/shaper.spice
.param vdd=1.2
* the cap: DLL_RST's fall at 102 ns, 80 cycles, 25 ns for the last edges' lines
.param tstop=0.93u
vdut vddd 0 pwl(0 0 2n {vdd})
vdrv vdda 0 pwl(0 0 2n {vdd})
* clock: pulse source with 50 Ohm and 60 ps edges into clkin (on its own supply, as the sensor's VDD)
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 clk 50
vclk vddc 0 pwl(0 0 2n {vdd})
xclk clk en ckd ckc vddc 0 clkin
* the C path's rcell on stage C (R13)
xrc ckc rct vctrl vpb vddd 0 rcell
* EN (VREG_EN) and DLL_RST from the controller's bridges: both rise 100 ps after the CLK edge at 62 ns, DLL_RST falls
* 100 ps after the edge at 102 ns
ven en0 0 pwl(0 0 62.1n 0 62.2n {vdd})
ren en0 en 50
vrst rst0 0 pwl(0 0 62.1n 0 62.2n {vdd} 102.1n {vdd} 102.2n 0)
rrst rst0 rst 50
xdut ckd rst en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctrl vpb bbpd win fine vddd 0 rdll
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
let tper = 10n
* DLL_RST falls after CLK edge j0 (edge j crosses at 2n + 30p + j*T); the cap: 80 edges later; 5 cycles after LOCKED
let j0 = 10
let jcap = j0 + 80
let nafter = 5
let ten = 2n + 30p + 6*tper
* ---- run in steps of 10 cycles, of one once FINE reads 1; at each stop read the flags at the new CLK edges and
* apply the controller's rule (samples at edges j-2 and j-3 enter the history at edge j; blanking to j0+3); end 5
* cycles after LOCKED and 25 ns later (the last edges' lines), or at the cap
let nmax = jcap + nafter + 2
let bbr = vector(nmax)*0
let wir = vector(nmax)*0
let fir = vector(nmax)*0
let hist = vector(16)*0
let nclk = 0
let jr = j0 + 4
let jlock = -1
let jend = jcap
let tnext = 2n + (j0 + 4)*tper
stop when time > $&tnext
run
let going = 1
while going > 0
  let tnow = time[length(time)-1]
  let vh = 0.5*v(vddd)[length(time)-1]
  let tc = 2n + 30p + nclk*tper
  while (tc < tnow - 100p) & (nclk < nmax)
    meas tran xb find v(bbpd) at=$&tc
    meas tran xw find v(win) at=$&tc
    meas tran xf find v(fine) at=$&tc
    let bbr[nclk] = xb gt vh
    let wir[nclk] = xw gt vh
    let fir[nclk] = xf gt vh
    let nclk = nclk + 1
    let tc = 2n + 30p + nclk*tper
  end
  while (jr < nclk) & (jlock < 0)
    if (fir[jr-2] gt 0.5) & (wir[jr-2] gt 0.5)
      let m = 15
      while m > 0
        let hist[m] = hist[m-1]
        let m = m - 1
      end
      let hist[0] = abs(bbr[jr-2] - bbr[jr-3])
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
      let jlock = jr
      let jend = jlock + nafter
    end
    let jr = jr + 1
  end
  let tfin = 2n + jend*tper + 25n
  if (tnow ge tfin) | (tnow < tnext - 1n)
    let going = 0
  else
    let nstep = 10
    if nclk > 0
      if fir[nclk-1] gt 0.5
        let nstep = 1
      end
    end
    let tnext = tnow + nstep*tper
    if tnext > tfin
      let tnext = tfin
    end
    delete all
    stop when time > $&tnext
    resume
  end
end
let vdv = v(vddd)[length(time)-1]
let vh = 0.5*vdv
let tend = time[length(time)-1]
let lsb = tper/512
* ---- the line, cycle by cycle: D as 16 tap spacings, and the pump state just after each TAP0 edge, for the edges
* launched up to 25 ns before the end (so each one's TAP16 lies in the record)
let ncyc = floor((tend - 25n - ten)/tper) + 1
let dk = vector(ncyc)
let tk = vector(ncyc)
let gk = vector(ncyc)
let k = 0
while k < ncyc
  let kk = k + 1
  meas tran tz when v(tap0)=$&vh rise=$&kk td=$&ten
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
  let k = k + 1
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
* ---- the delay that DLL_RST sets: the edge launched by the CLK edge at DLL_RST's fall (first TAP0 rise after it)
let kr = 0
let trf = 2n + j0*tper
while tk[kr] < trf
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
if jlock > 0
  let tpw = tlock
end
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
let sim_end_ns = tend*1e9
echo "sim_end_ns = $&sim_end_ns"
print tk dk gk > dll_cycles.txt
print bbr wir fir > dll_flags.txt
rusage all
.endc
.end
