rdll_vstep: open-loop tap 10 move for a 40 mV VDD step (the rdll's part of the ripple budget)
* The rdll's line, pump, bias and loop filter as in spice/rdll.spice, with the pump off (RST, ENB, DONE, C, F low):
* VCTRL and VPB are held by the filter capacitors alone. VCTRL starts at its typical lock value (vlock, from the dll
* bench at tt 30 C). VDD steps by 40 mV through a 1 Ohm source resistance with a 200 ps edge. The clock drivers
* sit on their own supply, so the move is the rdll's alone. Prints tap10_move_ps: the largest change of the CKD to
* TAP10 delay over the eight cycles after the step, against the mean of the four cycles before it.
.include ../build/xschem/dcell.spice
.include ../build/xschem/cp.spice
.include ../build/xschem/tg.spice
.include ../build/xschem/shaper.spice
.param vdd=1.2
.param vlock=0.532
.param dv=0.04
vsup vs 0 pwl(0 {vdd} 150n {vdd} 150.2n {vdd+dv})
rsup vs vddd 1
vdrv vdda 0 {vdd}
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 ck1 50
xck1 ck2 ck1 vdda 0 sg13g2_inv_2
xck2 ckd ck2 vdda 0 sg13g2_inv_2
* the line and its loads as in rdll
xl0 ckd o0 tap0 vctrl vpb vddd 0 dcell
xl1 o0 o1 tap1 vctrl vpb vddd 0 dcell
xl2 o1 o2 tap2 vctrl vpb vddd 0 dcell
xl3 o2 o3 tap3 vctrl vpb vddd 0 dcell
xl4 o3 o4 tap4 vctrl vpb vddd 0 dcell
xl5 o4 o5 tap5 vctrl vpb vddd 0 dcell
xl6 o5 o6 tap6 vctrl vpb vddd 0 dcell
xl7 o6 o7 tap7 vctrl vpb vddd 0 dcell
xl8 o7 o8 tap8 vctrl vpb vddd 0 dcell
xl9 o8 o9 tap9 vctrl vpb vddd 0 dcell
xl10 o9 o10 tap10 vctrl vpb vddd 0 dcell
xl11 o10 o11 tap11 vctrl vpb vddd 0 dcell
xl12 o11 o12 tap12 vctrl vpb vddd 0 dcell
xl13 o12 o13 tap13 vctrl vpb vddd 0 dcell
xl14 o13 o14 tap14 vctrl vpb vddd 0 dcell
xl15 o14 o15 tap15 vctrl vpb vddd 0 dcell
xl16 o15 o16 tap16 vctrl vpb vddd 0 dcell
* cell 16's OUT load as in rdll: a next cell's input pair (gates only)
xl17p vddd o16 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xl17n 0 o16 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xq0 ck1q tap0 vddd 0 sg13g2_inv_1
xqck clkq ck1q vddd 0 sg13g2_inv_2
xfl0 q0 qn0 clkq 0 vddd vddd 0 sg13g2_dfrbp_1
xfl1 q1 qn1 clkq 0 vddd vddd 0 sg13g2_dfrbp_1
xfl2 q2 qn2 clkq 0 vddd vddd 0 sg13g2_dfrbp_1
xfl3 q3 qn3 clkq 0 vddd vddd 0 sg13g2_dfrbp_1
xfl4 q4 qn4 clkq 0 vddd vddd 0 sg13g2_dfrbp_1
xfl5 q5 qn5 clkq 0 vddd vddd 0 sg13g2_dfrbp_1
* pump off: no reset, no count, no gear (FEN high, but DONE low keeps FAST off)
xcp vctrl vpb 0 0 0 0 vddd 0 vddd 0 vddd 0 vddd 0 cp
* tapmux switches (TAP8, TAP9 selected), as in the dll bench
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
* the three edge shapers (two in tapmux on the mux nodes, one in the C path) and the rcell on VCTRL/VPB (R13)
xse muxe vctrl vpb sev vddd 0 shaper
xso muxo vctrl vpb sod vddd 0 shaper
xcr1 cr2 ck1 vdda 0 sg13g2_inv_2
xcr2 ckr cr2 vdda 0 sg13g2_inv_2
xrc ckr rco rct vctrl vpb vddd 0 dcell
xsc rct vctrl vpb scp vddd 0 shaper
xle sevb sev vddd 0 sg13g2_inv_1
xlo sodb sod vddd 0 sg13g2_inv_1
xlc scpb scp vddd 0 sg13g2_inv_1
.ic v(vctrl)={vlock}
.save v(ckd) v(tap10) v(vctrl) v(vddd)
.tran 100p 240n
.control
run
let vh = 0.5*v(vddd)[0]
* CKD to TAP10 delay of the clock edges at 112..142 ns (before) and 152..222 ns (after the step at 150 ns)
let m = vector(12)*0
let k = 0
while k < 12
  let tc = 111n + k*10n
  if k > 3
    let tc = 151n + (k-4)*10n
  end
  meas tran tck when v(ckd)=0.6 rise=1 td=$&tc
  let tq = tck + 100p
  meas tran t10 when v(tap10)=$&vh rise=1 td=$&tq
  let m[k] = t10 - tck
  let k = k + 1
end
let before = (m[0] + m[1] + m[2] + m[3])/4
let mv = 0
let sgn = 0
let k = 4
while k < 12
  if abs(m[k] - before) > abs(mv)
    let mv = m[k] - before
  end
  let k = k + 1
end
let tap10_move_ps = abs(mv)*1e12
let tap10_move_signed_ps = mv*1e12
let tap10_delay_ns = before*1e9
echo "tap10_move_ps = $&tap10_move_ps"
echo "tap10_move_signed_ps = $&tap10_move_signed_ps"
echo "tap10_delay_ns = $&tap10_delay_ns"
print m
.endc
.end
