dll_fine: the reference DLL's FINE loop from near lock, cycle by cycle (where the FINE limit cycle's lag sits)
* A short bench beside dll.sp: supplies on from the start (an operating point, no ramp) and VCTRL started at vc0,
* the lock value of the dll bench at that corner (tt -20 C: 0.5166 V), so the gear passes DONE (2 edges) and sets
* C and F within a few cycles and FINE runs from about cycle 5. DLL_RST stays low (50 Ohm to VSS): the reset point
* would pull VCTRL away. Clock, replica stage, rcell, tapmux and shaper loads as in dll.sp.
* Prints one line a cycle k (CYC): TAP0's rise, D (16 tap spacings of the edge launched at k), the flop's margin
* (CLK of edge k+1 minus TAP16 of edge k: > 0 means TAP16 came first, so bbpd_r should read 1), bbpd_r just after
* that CLK, VCTRL and VPB at TAP0 of edge k, and the pump's nodes x, y (mid-cycle) with the floating diode nodes rd, f1, c1.
* The lag is located by comparing the cycle where bbpd_r flips with the cycles where VCTRL's and D's slopes turn.
.include ../spice/rdll.spice
.include ../build/xschem/tg.spice
.include ../build/xschem/shaper.spice
.param vdd=1.2
.param tstop=350n
.param vc0=0.5166
vdut vddd 0 {vdd}
vdrv vdda 0 {vdd}
* clock: pulse source with 50 Ohm and 60 ps edges, then two kit inverters (the input stage's edge)
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 ck1 50
xck1 ck2 ck1 vdda 0 sg13g2_inv_2
xck2 ckd ck2 vdda 0 sg13g2_inv_2
* the replica input stage and the rcell of the C path (R13)
xcr1 cr2 ck1 vdda 0 sg13g2_inv_2
xcr2 ckr cr2 vdda 0 sg13g2_inv_2
xrc ckr rco rct vctrl vpb vddd 0 dcell
* DLL_RST held low through the bridge's 50 Ohm
vrst rst0 0 0
rrst rst0 rst 50
xdut ckd rst vddd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vctrl vpb bbpd win fine vddd 0 rdll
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
.ic v(vctrl)={vc0}
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12)
+ v(tap13) v(tap14) v(tap15) v(tap16) v(fine) v(win) v(vctrl) v(vpb) v(vddd) v(xdut.clk) v(xdut.bb) v(xdut.be)
+ v(xdut.xcp.x) v(xdut.xcp.y) v(xdut.xcp.rd) v(xdut.xcp.f1) v(xdut.xcp.c1)
.options klu
.tran 100p {tstop}
.control
run
let vh = 0.5*v(vddd)[length(time)-1]
let tend = time[length(time)-1]
let tper = 10n
let ncyc = floor((tend - 25n)/tper)
let k = 0
while k < ncyc
  let kk = k + 1
  let k2 = k + 2
  meas tran tz when v(tap0)=$&vh rise=$&kk
  meas tran tz1 when v(tap0)=$&vh rise=$&k2
  let tprev = tz
  let n = 1
  while n < 17
    meas tran tnz when v(tap$&n)=$&vh rise=1 td=$&tprev
    let tprev = tnz
    let n = n + 1
  end
  let dps = (tprev - tz)*1e12 - 10000
  meas tran tc when v(xdut.clk)=$&vh rise=1 td=$&tz1
  let mps = (tc - tprev)*1e12
  let tb = tz1 + 2n
  meas tran bz find v(xdut.bb) at=$&tb
  meas tran fz find v(fine) at=$&tb
  meas tran wz find v(win) at=$&tb
  meas tran ez find v(xdut.be) at=$&tb
  meas tran vz find v(vctrl) at=$&tz
  meas tran vpz find v(vpb) at=$&tz
  let tm = tz + 5n
  meas tran xz find v(xdut.xcp.x) at=$&tm
  meas tran yz find v(xdut.xcp.y) at=$&tm
  meas tran rz find v(xdut.xcp.rd) at=$&tm
  meas tran f1z find v(xdut.xcp.f1) at=$&tm
  meas tran c1z find v(xdut.xcp.c1) at=$&tm
  let tzn = tz*1e9
  let vzm = vz*1e3
  let vpm = vpz*1e3
  echo "CYC $&k $&tzn $&dps $&mps $&bz $&fz $&wz $&ez $&vzm $&vpm $&xz $&yz $&rz $&f1z $&c1z"
  let k = k + 1
end
.endc
.end
