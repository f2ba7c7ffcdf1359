dll_det: decision points of rdll's bbpd_r latch pair and of its early detector, against the TAP16-TAP0 skew
* A short bench beside dll.sp: it finds, at one corner, the skew s = TAP16 - TAP0 (rising edges, VDD/2) at which
* bbpd_r and the early detector BE turn from 1 (TAP16 first, D < T) to 0, so the detector's offset from bbpd_r's
* decision (the margin COARSE stops at, ahead of the lock point) is read without a whole lock run.
* TAP0 and TAP16 come from two dcells at one VCTRL (their tap buffers give the taps' edges); TAP16's cell is fed a
* clock of period T + 2 ps, so s grows by 2 ps a cycle from s0 (the COARSE direction: D rising through T). The
* sampling network is rdll's (spice/rdll.spice, lines "Flop clock" to the gear flops): the same kit gates, latches
* and flops with their loads on CLK, CKB and CK1, and a tapmux switch on each tap. Keep it in step with rdll.spice.
* Three candidate detectors sit beside rdll's on TAP16 (each its own inverter pair and flop, so rdll's own reads as
* in rdll but for their loads on TAP16 and CLK): rc1 with its flop clocked by TAP0 itself, rc2 and rc3 with a cmim
* of wc2 and wc3 square on the first inverter's output (docs/failures.md, Reference DLL 25).
* Prints s_bb_ps and s_be_ps (the skew of the first cycle that reads 0), be_offset_ps = s_be - s_bb and the
* candidates' rcN_offset_ps against s_bb; an offset at -150 or below means the detector read 0 over the whole sweep.
.include ../build/xschem/dcell.spice
.include ../build/xschem/dffr.spice
.include ../build/xschem/tg.spice
.param vdd=1.2
.param tper=10n
.param ds=2p
.param s0=-160p
.param ncyc=100
* the candidate detectors' cmim (wcN square)
.param wc2=1.5u
.param wc3=2.5u
.param tstop={2n + (ncyc + 1)*tper}
vdd vdd 0 {vdd}
* the cells' bias: VCTRL at mid-range, VPB from a copy of cp's bias branch (MBN 2u/3u, MBP 1.5u/0.5u diode)
vc vctrl 0 {0.45*vdd}
xmbn vpb vctrl 0 0 sg13_lv_nmos w=2u l=3u ng=1 m=1
xmbp vpb vpb vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 m=1
* clocks: TAP0's cell at period T, TAP16's at T + ds, 60 ps edges, through one kit inverter pair each
va a0 0 pulse(0 {vdd} 2n 60p 60p {tper/2 - 60p} {tper})
vb b0 0 pulse(0 {vdd} {2n + s0} 60p 60p {tper/2 - 60p} {tper + ds})
xa1 a1 a0 vdd 0 sg13g2_inv_2
xa2 a2 a1 vdd 0 sg13g2_inv_2
xb1 b1 b0 vdd 0 sg13g2_inv_2
xb2 b2 b1 vdd 0 sg13g2_inv_2
xla a2 oa tap0 vctrl vpb vdd 0 dcell
xlb b2 ob tap16 vctrl vpb vdd 0 dcell
xg0 tap0 muxe 0 vdd vdd 0 tg
xg16 tap16 muxe 0 vdd vdd 0 tg
* ---- rdll's sampling network (DONE, DONEN, RC held: no reset after the start)
vdone done 0 pwl(0 0 1n 0 1.1n {vdd})
xdn donen done vdd 0 sg13g2_inv_1
XQ0 CK1 TAP0 VDD 0 sg13g2_inv_1
XQCK CLK CK1 VDD 0 sg13g2_inv_2
XQB CKB CLK VDD 0 sg13g2_inv_1
XFB VDD CLK CKB rc B BN VDD 0 dffr
XFA B CLK CKB rc DONE2 DONEN2 VDD 0 dffr
vrc rc 0 0
XDQ1 T16P TAP16 VDD 0 sg13g2_inv_2
XDQ2 T16Q T16P VDD 0 sg13g2_inv_2
XFB1 BBM T16Q CLK DONE VDD 0 sg13g2_dllrq_1
XFB2 BB BBM CLK DONE VDD 0 sg13g2_dlhrq_1
XFBN BBN BB VDD 0 sg13g2_inv_1
XED1 T16A TAP16 VDD 0 sg13g2_inv_1
XED2 T16D T16A VDD 0 sg13g2_inv_1
XFBE BE BEN CLK T16D DONE VDD 0 sg13g2_dfrbp_1
* candidate detectors beside rdll's (each its own inverter pair on TAP16): E1 with its flop clocked by TAP0 itself,
* E2 and E3 with a cmim of wc2 and wc3 square on the first inverter's output
XE1A E1A TAP16 VDD 0 sg13g2_inv_1
XE1B E1D E1A VDD 0 sg13g2_inv_1
XE1F BE1 BE1N TAP0 E1D DONE VDD 0 sg13g2_dfrbp_1
XE2A E2A TAP16 VDD 0 sg13g2_inv_1
XE2C E2A 0 cap_cmim w={wc2} l={wc2} m=1
XE2B E2D E2A VDD 0 sg13g2_inv_1
XE2F BE2 BE2N CLK E2D DONE VDD 0 sg13g2_dfrbp_1
XE3A E3A TAP16 VDD 0 sg13g2_inv_1
XE3C E3A 0 cap_cmim w={wc3} l={wc3} m=1
XE3B E3D E3A VDD 0 sg13g2_inv_1
XE3F BE3 BE3N CLK E3D DONE VDD 0 sg13g2_dfrbp_1
XWI T9N TAP0 VDD 0 sg13g2_inv_1
XFW W WN CK1 T9N DONE VDD 0 sg13g2_dfrbp_1
XNC CD CN WN VDD 0 sg13g2_nand2_1
XFC CD CLK CKB DONEN C CN VDD 0 dffr
XAF FD WN BE FN VDD 0 sg13g2_o21ai_1
XFF FD CLK CKB DONEN F FN VDD 0 dffr
* the pump's gates on BB, BBN and BE (cp's MD2, MU1, MDX, MUX, MO2, MQ2, MC3)
xlbb1 0 BB 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbb2 vdd BB vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xlbe 0 BE 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbe1 0 BE1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbe2 0 BE2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbe3 0 BE3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.save v(tap0) v(tap16) v(bb) v(be) v(be1) v(be2) v(be3) v(vdd)
.options klu
.tran 100p {tstop}
.control
run
let tp = 10n
let dsv = 2p
let nc = 100
let vh = 0.5*v(vdd)[length(time)-1]
let sbb = 999
let sbe = 999
let se1 = 999
let se2 = 999
let se3 = 999
let k = 1
while k < nc
  let kk = k + 1
  meas tran t0 when v(tap0)=$&vh rise=$&kk
  meas tran t16 when v(tap16)=$&vh rise=$&kk
  let ts = t0 + 1n
  meas tran xbb find v(bb) at=$&ts
  meas tran xbe find v(be) at=$&ts
  meas tran xe1 find v(be1) at=$&ts
  meas tran xe2 find v(be2) at=$&ts
  meas tran xe3 find v(be3) at=$&ts
  let s = (t16 - t0)*1e12
  if (xbb lt vh) & (sbb gt 998)
    let sbb = s
  end
  if (xbe lt vh) & (sbe gt 998)
    let sbe = s
  end
  if (xe1 lt vh) & (se1 gt 998)
    let se1 = s
  end
  if (xe2 lt vh) & (se2 gt 998)
    let se2 = s
  end
  if (xe3 lt vh) & (se3 gt 998)
    let se3 = s
  end
  let k = k + 1
end
let s_bb_ps = sbb
let s_be_ps = sbe
let be_offset_ps = sbe - sbb
echo "s_bb_ps = $&s_bb_ps"
echo "s_be_ps = $&s_be_ps"
echo "be_offset_ps = $&be_offset_ps"
let rc1_offset_ps = se1 - sbb
let rc2_offset_ps = se2 - sbb
let rc3_offset_ps = se3 - sbb
echo "rc1_offset_ps = $&rc1_offset_ps"
echo "rc2_offset_ps = $&rc2_offset_ps"
echo "rc3_offset_ps = $&rc3_offset_ps"
rusage all
.endc
.end
