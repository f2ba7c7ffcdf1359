vreg_start: regulator start-up from EN with the line running
* The core at tap 8 (the trim's tap at tt), clock running (a 60 ps pulse through 50 Ohm and two sg13g2_inv_2), VREF = 1.00 V through
* 10 kOhm; EN rises at 20 ns with a 100 ps edge (as from the controller's bridge). VREG starts from 0.
* Prints start_us: from EN to the last time VREG crosses within 10 mV (1%) of its final value (the mean over the
* last 20 ns of the run), and vreg_v, that final value.
.include ../spice/core.spice
vdd vdd 0 {vdd}
vck ck0 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
rck ck0 ck1 50
vref vr 0 1.0
rref vr vref 10k
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vms6 ms6 0 0
vms7 ms7 0 0
vms8 ms8 0 {vdd}
vms9 ms9 0 0
vms10 ms10 0 0
vms11 ms11 0 0
* instance a: input stage and core on supply vdd
xin1a ck2a ck1 vdd 0 sg13g2_inv_2
xin2a ckca ck2a vdd 0 sg13g2_inv_2
xa ckca vref en ms6 ms7 ms8 ms9 ms10 ms11 couta vrega vdd 0 core
xleaf1a couta leafa vdd 0 vdd 0 tg
xleaf2a 0 leafa 0 vdd vdd 0 tg
xleaf3a 0 leafa 0 vdd vdd 0 tg
xleaf4a 0 leafa 0 vdd vdd 0 tg
xleaf5a 0 leafa 0 vdd vdd 0 tg
xleaf6a 0 leafa 0 vdd vdd 0 tg
xleaf7a 0 leafa 0 vdd vdd 0 tg
xleaf8a 0 leafa 0 vdd vdd 0 tg
xleaf9a 0 leafa 0 vdd vdd 0 tg
xleafinva leafoa leafa vdd 0 sg13g2_inv_4

.save v(vrega)
.control
tran 100p 1200n
meas tran vreg_v avg v(vrega) from=1150n to=1200n
let lo = vreg_v - 0.01
meas tran tin when v(vrega)=lo cross=last
let start_us = (tin - 20n)/1e-6
echo "start_us = $&start_us"
* settling, clock period by clock period: VREG's mean over each period (the line's own ripple averaged out), on
* a uniform 100 ps grid
linearize v(vrega)
let vv = v(vrega)
let vfin = mean(vv[11500, 12000])
let tset = 20n
let k = 0
while k < 117
  let i1 = (21n + k*10n)/100p
  let vk = mean(vv[i1, i1 + 99])
  echo "# period from $&i1 x 100 ps: $&vk V"
  if abs(vk - vfin) ge 0.5m
    let tset = 31n + k*10n
  end
  let k = k + 1
end
let settle_ns = (tset - 20n)/1e-9
echo "settle_ns = $&settle_ns"
.endc
.end
