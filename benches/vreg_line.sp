vreg_line: regulator output over the supply range 1.14 to 1.26 V (DC)
* The regulator (vreg leaf, FB tied to VREG as in the core) at the line's lightest load (idle line, leakage only)
* and heaviest (the running line's average current, 150 uA with margin, as its small-signal equivalent
* VREG/I = 6.67 kOhm, beside the idle line), VREF = 1.00 V through 10 kOhm, EN high; VDD swept 1.14 to 1.26 V.
* Prints line_mv: the larger of the two loads' VREG moves over the range (mV), and vreg_v at the corner's supply.
.include ../build/xschem/vreg.spice
.include ../build/xschem/scell.spice
.include ../build/xschem/lvl_dn.spice
.include ../build/xschem/tg.spice

.subckt idle_line vreg vdd vss
* the line as the core has it, clock held low: lvl_dn, 24 cells and the dummy, the 24:1 mux (tap 6 on)
xdn vss t0 vreg vss lvl_dn
xc1 t0 t1 vreg vss scell
xc2 t1 t2 vreg vss scell
xc3 t2 t3 vreg vss scell
xc4 t3 t4 vreg vss scell
xc5 t4 t5 vreg vss scell
xc6 t5 t6 vreg vss scell
xc7 t6 t7 vreg vss scell
xc8 t7 t8 vreg vss scell
xc9 t8 t9 vreg vss scell
xc10 t9 t10 vreg vss scell
xc11 t10 t11 vreg vss scell
xc12 t11 t12 vreg vss scell
xc13 t12 t13 vreg vss scell
xc14 t13 t14 vreg vss scell
xc15 t14 t15 vreg vss scell
xc16 t15 t16 vreg vss scell
xc17 t16 t17 vreg vss scell
xc18 t17 t18 vreg vss scell
xc19 t18 t19 vreg vss scell
xc20 t19 t20 vreg vss scell
xc21 t20 t21 vreg vss scell
xc22 t21 t22 vreg vss scell
xc23 t22 t23 vreg vss scell
xc24 t23 t24 vreg vss scell
xc25 t24 t25 vreg vss scell
xm1 t1 muxo vss vdd vreg vss tg
xm2 t2 muxo vss vdd vreg vss tg
xm3 t3 muxo vss vdd vreg vss tg
xm4 t4 muxo vss vdd vreg vss tg
xm5 t5 muxo vss vdd vreg vss tg
xm6 t6 muxo vdd vss vreg vss tg
xm7 t7 muxo vss vdd vreg vss tg
xm8 t8 muxo vss vdd vreg vss tg
xm9 t9 muxo vss vdd vreg vss tg
xm10 t10 muxo vss vdd vreg vss tg
xm11 t11 muxo vss vdd vreg vss tg
xm12 t12 muxo vss vdd vreg vss tg
xm13 t13 muxo vss vdd vreg vss tg
xm14 t14 muxo vss vdd vreg vss tg
xm15 t15 muxo vss vdd vreg vss tg
xm16 t16 muxo vss vdd vreg vss tg
xm17 t17 muxo vss vdd vreg vss tg
xm18 t18 muxo vss vdd vreg vss tg
xm19 t19 muxo vss vdd vreg vss tg
xm20 t20 muxo vss vdd vreg vss tg
xm21 t21 muxo vss vdd vreg vss tg
xm22 t22 muxo vss vdd vreg vss tg
xm23 t23 muxo vss vdd vreg vss tg
xm24 t24 muxo vss vdd vreg vss tg
.ends

vdd vdd 0 {vdd}
vref vr 0 1.0
rref vr vref 10k
ven en 0 {vdd}
xl vref vregl en vregl vdd 0 vreg
xlinel vregl vdd 0 idle_line
xh vref vregh en vregh vdd 0 vreg
xlineh vregh vdd 0 idle_line
rlineh vregh 0 6.67k
.control
op
let vreg_v = v(vregh)
echo "vreg_v = $&vreg_v"
dc vdd 1.14 1.26 0.005
meas dc lmax max v(vregl)
meas dc lmin min v(vregl)
meas dc hmax max v(vregh)
meas dc hmin min v(vregh)
let line_light_mv = 1000*(lmax - lmin)
let line_heavy_mv = 1000*(hmax - hmin)
let line_mv = max(line_light_mv, line_heavy_mv)
echo "line_light_mv = $&line_light_mv"
echo "line_heavy_mv = $&line_heavy_mv"
echo "line_mv = $&line_mv"
.endc
.end
