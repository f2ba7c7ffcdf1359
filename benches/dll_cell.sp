dll_cell: delay and mismatch of the reference DLL's cell (R19), open loop at a fixed VCTRL
* 17 dcells as in rdll (XL0 ahead of TAP0) and cell 16's OUT load (XL17P, XL17N), each a separate instance so that each
* draws its own mismatch; VPB from the cp's bias mirror (pump off); the taps load one tapmux switch each, all off (equal loads: a selected switch adds about 10 ps to its tap, a
* systematic offset that the mismatch figure must not carry).
* VCTRL comes from the bench through 100 Ohm (the filter capacitors hold it). Prints, for the rising edge launched
* at 42 ns: d_line_ns (TAP0 to TAP16), cell_mean_ps (mean tap spacing) and cell_sigma_pct (standard deviation of the
* 16 spacings over their mean: one draw of 16 cells per sample; --samples N pools N x 16 cells).
.include ../build/xschem/dcell.spice
.include ../build/xschem/cp.spice
.include ../build/xschem/tg.spice
.param vdd=1.2
.param vc=0.6
vdut vddd 0 {vdd}
vdrv vdda 0 {vdd}
vvc vc0 0 {vc}
rvc vc0 vctrl 100
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 ck1 50
xck1 ck2 ck1 vdda 0 sg13g2_inv_2
xck2 ckd ck2 vdda 0 sg13g2_inv_2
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
* pump off (RST, ENB, DONE, C, F low): only the VPB mirror and the filter act
xcp vctrl vpb 0 0 0 0 vddd 0 vddd 0 vddd 0 vddd 0 cp
xg0 tap0 muxe 0 vdda vdda 0 tg
xg1 tap1 muxo 0 vdda vdda 0 tg
xg2 tap2 muxe 0 vdda vdda 0 tg
xg3 tap3 muxo 0 vdda vdda 0 tg
xg4 tap4 muxe 0 vdda vdda 0 tg
xg5 tap5 muxo 0 vdda vdda 0 tg
xg6 tap6 muxe 0 vdda vdda 0 tg
xg7 tap7 muxo 0 vdda vdda 0 tg
xg8 tap8 muxe 0 vdda vdda 0 tg
xg9 tap9 muxo 0 vdda vdda 0 tg
xg10 tap10 muxe 0 vdda vdda 0 tg
xg11 tap11 muxo 0 vdda vdda 0 tg
xg12 tap12 muxe 0 vdda vdda 0 tg
xg13 tap13 muxo 0 vdda vdda 0 tg
xg14 tap14 muxe 0 vdda vdda 0 tg
xg15 tap15 muxo 0 vdda vdda 0 tg
xg16 tap16 muxe 0 vdda vdda 0 tg
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(vddd)
.tran 20p 80n
.control
run
let vh = 0.5*v(vddd)[0]
meas tran t0 when v(tap0)=$&vh rise=1 td=42n
let sp = vector(16)
let tprev = t0
let n = 1
while n < 17
  meas tran tn when v(tap$&n)=$&vh rise=1 td=$&tprev
  let sp[n-1] = tn - tprev
  let tprev = tn
  let n = n + 1
end
let d_line_ns = (tprev - t0)*1e9
let cell_mean_ps = mean(sp)*1e12
let dev = sp - mean(sp)
let cell_sigma_pct = sqrt(mean(dev*dev)*16/15)/mean(sp)*100
echo "d_line_ns = $&d_line_ns"
echo "cell_mean_ps = $&cell_mean_ps"
echo "cell_sigma_pct = $&cell_sigma_pct"
print sp
.endc
.end
