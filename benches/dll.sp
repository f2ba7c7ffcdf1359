dll: the reference DLL (rdll) from reset at minimum delay to lock
* RST high for 5 cycles, released through a 100 ps edge; CKD is a 100 MHz pulse (60 ps edges, 50 Ohm) through two
* sg13g2_inv_2. Every tap drives one tapmux switch (cells/tg) whose other side is the shared even or odd mux node;
* VCTRL and VPB carry three edge-shaper bias gates each. The flags go to bridges at VDD/2 (no load).
* Prints lock_error_ps, lock_us, the step per cycle of each gear at TAP16, tap_spacing_max_err_ps and power_uw.
.include ../spice/rdll.spice
.include ../build/xschem/tg.spice
.param vdd=1.2
.param tstop=1.4u
vdut vddd 0 {vdd}
vdrv vdda 0 {vdd}
* clock: pulse source with 50 Ohm and 60 ps edges, then two kit inverters (the input stage's edge)
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 ck1 50
xck1 ck2 ck1 vdda 0 sg13g2_inv_2
xck2 ckd ck2 vdda 0 sg13g2_inv_2
* reset: high for the first 5 cycles, falls at 55 ns with a 100 ps edge (the controller's bridge), 50 Ohm
vrst rst0 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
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
* edge-shaper bias loads: three gates on VCTRL, three on VPB
xsn0 0 vctrl 0 0 sg13_lv_nmos w=4u l=6.4u
xsp0 vdda vpb vdda vdda sg13_lv_pmos w=6u l=2u
xsn1 0 vctrl 0 0 sg13_lv_nmos w=4u l=6.4u
xsp1 vdda vpb vdda vdda sg13_lv_pmos w=6u l=2u
xsn2 0 vctrl 0 0 sg13_lv_nmos w=4u l=6.4u
xsp2 vdda vpb vdda vdda sg13_lv_pmos w=6u l=2u
.save v(vddd) v(tap0) v(tap16) v(fine) v(vctrl) v(xdut.c) v(xdut.done) v(xdut.w) v(xdut.bb) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) i(vdut)
.tran 100p {tstop}
.control
run
let vh = 0.5*v(vddd)[0]
let tend = time[length(time)-1]
let trstf = 55.05n
let lsb = 10n/512
* per-cycle delay D from each TAP0 rise to the TAP16 rise that the same edge launches
let ncyc = floor((tend - 16n)/10n)
let dk = vector(ncyc)
let tk = vector(ncyc)
let gk = vector(ncyc)
let k = 0
while k < ncyc
  let kk = k + 1
  meas tran tz when v(tap0)=$&vh rise=$&kk
  let tdd = tz + 2n
  meas tran t16z when v(tap16)=$&vh rise=1 td=$&tdd
  let ts = tz + 1n
  meas tran cz find v(xdut.c) at=$&ts
  meas tran fz find v(fine) at=$&ts
  meas tran dz find v(xdut.done) at=$&ts
  meas tran wz find v(xdut.w) at=$&ts
  meas tran bz find v(xdut.bb) at=$&ts
  let tk[k] = tz
  let dk[k] = t16z - tz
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
* steps: D(k+1)-D(k) for cycles whose pump state is the same at k-1, k and k+1 (gear changes left out). The pump state
* after edge k: FAST = DONE & !C & !win, COARSE = C & !F & bbpd_r, FINE = F.
let smin = vector(4)*0 + 1
let smax = vector(4)*0 - 1
let ssum = vector(4)*0
let scnt = vector(4)*0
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
    let ssum[g] = ssum[g] + s
    let scnt[g] = scnt[g] + 1
  end
  let k = k + 1
end
* lock: FINE high and every later cycle within one LSB of the period
let lastbad = -1
let k = 0
while k < ncyc
  if (abs(dk[k] - 10n) > lsb) | (gk[k] < 3)
    let lastbad = k
  end
  let k = k + 1
end
let tlock = tend
if lastbad < ncyc - 1
  let tlock = tk[lastbad+1]
end
let lock_us = (tlock - trstf)*1e6
let lock_cycles = lastbad + 1
let lock_error_ps = abs(dk[ncyc-1] - 10n)*1e12
let min_delay_ns = dk[0]*1e9
let vctrl_lock_v = v(vctrl)[length(time)-1]
let fast_step_ps = smin[1]*1e12
let fast_step_max_ps = smax[1]*1e12
let coarse_step_ps = smin[2]*1e12
let coarse_step_max_ps = smax[2]*1e12
let fine_step_ps = ssum[3]/scnt[3]*1e12
let fine_step_max_ps = smax[3]*1e12
* tap spacing in the last full cycle
let t0l = tk[ncyc-1]
let tprev = t0l
let spmax = 0
let n = 1
while n < 17
  let tdd = t0l + n*625p - 300p
  meas tran tnz when v(tap$&n)=$&vh rise=1 td=$&tdd
  let e = abs(tnz - tprev - 625p)
  if e > spmax
    let spmax = e
  end
  let tprev = tnz
  let n = n + 1
end
let tap_spacing_max_err_ps = spmax*1e12
let tpw = tend - 100n
meas tran ivdd avg i(vdut) from=$&tpw to=$&tend
let power_uw = -ivdd*v(vddd)[0]*1e6
echo "lock_error_ps = $&lock_error_ps"
echo "lock_us = $&lock_us"
echo "lock_cycles = $&lock_cycles"
echo "min_delay_ns = $&min_delay_ns"
echo "vctrl_lock_v = $&vctrl_lock_v"
echo "fast_step_ps = $&fast_step_ps"
echo "fast_step_max_ps = $&fast_step_max_ps"
echo "coarse_step_ps = $&coarse_step_ps"
echo "coarse_step_max_ps = $&coarse_step_max_ps"
echo "fine_step_ps = $&fine_step_ps"
echo "fine_step_max_ps = $&fine_step_max_ps"
echo "tap_spacing_max_err_ps = $&tap_spacing_max_err_ps"
echo "power_uw = $&power_uw"
print tk dk gk
.endc
.end
