vreg_start: regulator start-up from EN with the line running
* The core at tap 6, clock running (a 60 ps pulse through 50 Ohm and two sg13g2_inv_2), VREF = 1.00 V through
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
vms1 ms1 0 0
vmsb1 msb1 0 {vdd}
vms2 ms2 0 0
vmsb2 msb2 0 {vdd}
vms3 ms3 0 0
vmsb3 msb3 0 {vdd}
vms4 ms4 0 0
vmsb4 msb4 0 {vdd}
vms5 ms5 0 0
vmsb5 msb5 0 {vdd}
vms6 ms6 0 {vdd}
vmsb6 msb6 0 0
vms7 ms7 0 0
vmsb7 msb7 0 {vdd}
vms8 ms8 0 0
vmsb8 msb8 0 {vdd}
vms9 ms9 0 0
vmsb9 msb9 0 {vdd}
vms10 ms10 0 0
vmsb10 msb10 0 {vdd}
vms11 ms11 0 0
vmsb11 msb11 0 {vdd}
vms12 ms12 0 0
vmsb12 msb12 0 {vdd}
vms13 ms13 0 0
vmsb13 msb13 0 {vdd}
vms14 ms14 0 0
vmsb14 msb14 0 {vdd}
vms15 ms15 0 0
vmsb15 msb15 0 {vdd}
vms16 ms16 0 0
vmsb16 msb16 0 {vdd}
vms17 ms17 0 0
vmsb17 msb17 0 {vdd}
vms18 ms18 0 0
vmsb18 msb18 0 {vdd}
vms19 ms19 0 0
vmsb19 msb19 0 {vdd}
vms20 ms20 0 0
vmsb20 msb20 0 {vdd}
vms21 ms21 0 0
vmsb21 msb21 0 {vdd}
vms22 ms22 0 0
vmsb22 msb22 0 {vdd}
vms23 ms23 0 0
vmsb23 msb23 0 {vdd}
vms24 ms24 0 0
vmsb24 msb24 0 {vdd}
* instance a: input stage and core on supply vdd
xin1a ck2a ck1 vdd 0 sg13g2_inv_2
xin2a ckca ck2a vdd 0 sg13g2_inv_2
xa ckca vref en ms1 ms2 ms3 ms4 ms5 ms6 ms7 ms8 ms9 ms10 ms11 ms12 ms13 ms14 ms15 ms16 ms17 ms18 ms19 ms20 ms21 ms22 ms23 ms24 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15 msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 couta vrega vdd 0 core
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
tran 100p 800n
meas tran vreg_v avg v(vrega) from=780n to=800n
let lo = vreg_v - 0.01
meas tran tin when v(vrega)=lo cross=last
let start_us = (tin - 20n)/1e-6
echo "start_us = $&start_us"
.endc
.end
