dll_off: the reference DLL switched off (EN low): supply current from a transient (R22)
* rdll with clkin ahead of it and the dll bench's loads (tapmux switches, shapers, rcell); supplies ramp from 0 to
* vdd in 2 ns and EN (the controller's VREG_EN) stays low, DLL_RST low, while the 100 MHz clock runs at clkin's
* input. EN low clears the start count, the flags and the gear, stops the clock at clkin's input and parks VCTRL and
* VPB at VSS with the PMOS bias sources cut (cp). Prints the average supply currents over 0.4-0.5 us, after VCTRL has
* settled: i_off_na (rdll with its loads), i_clkin_na (clkin, its input gate still seeing the clock) and
* power_off_nw (both), with VCTRL and the count's DONE at the end.
.include ../spice/clkin.spice
.include ../spice/rdll.spice
.include ../spice/rcell.spice
.include ../build/xschem/tg.spice
.include ../build/xschem/shaper.spice
.param vdd=1.2
.param tstop=0.5u
vdut vddd 0 pwl(0 0 2n {vdd})
vdrv vdda 0 pwl(0 0 2n {vdd})
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rck ck0 clk 50
vclk vddc 0 pwl(0 0 2n {vdd})
xclk clk en ckd ckc vddc 0 clkin
xrc ckc rct vctrl vpb vddd 0 rcell
* EN and DLL_RST held low through the bridges' 50 Ohm
ven en0 0 0
ren en0 en 50
vrst rst0 0 0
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
.save v(vctrl) v(vpb) v(xdut.done) v(vddd) i(vdut) i(vclk)
.options klu
.tran 100p {tstop}
.control
run
let vdv = v(vddd)[length(time)-1]
meas tran idut avg i(vdut) from=0.4u to=0.5u
meas tran iclk avg i(vclk) from=0.4u to=0.5u
let i_off_na = -idut*1e9
let i_clkin_na = -iclk*1e9
let power_off_nw = (i_off_na + i_clkin_na)*vdv
let vctrl_off_mv = v(vctrl)[length(time)-1]*1e3
let vpb_off_mv = v(vpb)[length(time)-1]*1e3
let done_off_v = v(xdut.done)[length(time)-1]
echo "i_off_na = $&i_off_na"
echo "i_clkin_na = $&i_clkin_na"
echo "power_off_nw = $&power_off_nw"
echo "vctrl_off_mv = $&vctrl_off_mv"
echo "vpb_off_mv = $&vpb_off_mv"
echo "done_off_v = $&done_off_v"
.endc
.end
