vreg_step: regulator output for a 40 mV VDD step through a source resistance, with the line running
* Two equal cores run from the same clock (a 60 ps pulse through 50 Ohm into each core's input stage of two
* sg13g2_inv_2) at tap 8 (the trim's tap at tt), VREF = 1.00 V through 10 kOhm, EN high. Core a's supply steps up by 40 mV (1 ns edge)
* at 400 ns through 1 Ohm; core b's stays. Their VREG difference is the step response alone: the line's own
* 100 MHz ripple on VREG is the same in both and cancels. COUT of each drives the C path's mux leaf (nine tg,
* one on) and a 4x inverter.
* Prints step_mv: the largest |VREG_a - VREG_b| in the 200 ns after the step (mV); step_40ns_mv: at 40 ns after it
* (half a period of the 12.5 MHz ripple); vreg_v: VREG before the step.
.include ../spice/core.spice
vdd vdd 0 {vdd}
vstep vsa vdd pwl(0 0 400n 0 401n 0.04)
rsa vsa vdda 1
rsb vdd vddb 1
vck ck0 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
rck ck0 ck1 50
vref vr 0 1.0
rref vr vref 10k
ven en 0 {vdd}
vms6 ms6 0 0
vms7 ms7 0 0
vms8 ms8 0 {vdd}
vms9 ms9 0 0
vms10 ms10 0 0
vms11 ms11 0 0
* instance a: input stage and core on supply vdda
xin1a ck2a ck1 vdda 0 sg13g2_inv_2
xin2a ckca ck2a vdda 0 sg13g2_inv_2
xa ckca vref en ms6 ms7 ms8 ms9 ms10 ms11 couta vrega vdda 0 core
xleaf1a couta leafa vdda 0 vdda 0 tg
xleaf2a 0 leafa 0 vdda vdda 0 tg
xleaf3a 0 leafa 0 vdda vdda 0 tg
xleaf4a 0 leafa 0 vdda vdda 0 tg
xleaf5a 0 leafa 0 vdda vdda 0 tg
xleaf6a 0 leafa 0 vdda vdda 0 tg
xleaf7a 0 leafa 0 vdda vdda 0 tg
xleaf8a 0 leafa 0 vdda vdda 0 tg
xleaf9a 0 leafa 0 vdda vdda 0 tg
xleafinva leafoa leafa vdda 0 sg13g2_inv_4

* instance b: input stage and core on supply vddb
xin1b ck2b ck1 vddb 0 sg13g2_inv_2
xin2b ckcb ck2b vddb 0 sg13g2_inv_2
xb ckcb vref en ms6 ms7 ms8 ms9 ms10 ms11 coutb vregb vddb 0 core
xleaf1b coutb leafb vddb 0 vddb 0 tg
xleaf2b 0 leafb 0 vddb vddb 0 tg
xleaf3b 0 leafb 0 vddb vddb 0 tg
xleaf4b 0 leafb 0 vddb vddb 0 tg
xleaf5b 0 leafb 0 vddb vddb 0 tg
xleaf6b 0 leafb 0 vddb vddb 0 tg
xleaf7b 0 leafb 0 vddb vddb 0 tg
xleaf8b 0 leafb 0 vddb vddb 0 tg
xleaf9b 0 leafb 0 vddb vddb 0 tg
xleafinvb leafob leafb vddb 0 sg13g2_inv_4

.save v(vrega) v(vregb)
.control
tran 100p 600n
let dv = 1000*(v(vrega) - v(vregb))
meas tran vreg_v avg v(vregb) from=380n to=400n
meas tran dv0 avg dv from=380n to=400n
meas tran dvmax max dv from=400n to=600n
meas tran dvmin min dv from=400n to=600n
meas tran dv40 find dv at=440n
let step_mv = max(abs(dvmax - dv0), abs(dvmin - dv0))
let step_40ns_mv = abs(dv40 - dv0)
echo "step_mv = $&step_mv"
echo "step_40ns_mv = $&step_40ns_mv"
.endc
.end
