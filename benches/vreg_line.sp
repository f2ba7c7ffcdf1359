vreg_line: regulator output over the supply range 1.14 to 1.26 V (DC)
* The regulator (vreg leaf, FB tied to VREG through a 0 V source; the op at ss, -20 C converges only so) at the line's lightest load (idle line, leakage only)
* and heaviest (the running line's average current, 220 uA with margin (about 175 uA at tt), as its small-signal
* equivalent VREG/I = 4.55 kOhm, beside the idle line), VREF = 1.00 V through 10 kOhm, EN high; VDD at 1.14, 1.17, 1.20, 1.23 and 1.26 V
* (EN from the controller follows VDD).
* Prints line_mv: the larger of the two loads' VREG moves over the range (mV), and vreg_v at the corner's supply.
.include ../build/xschem/vreg.spice
.include ../build/xschem/scell.spice
.include ../build/xschem/lvl_dn.spice
.include ../build/xschem/lvl_up.spice

.subckt idle_line vreg vdd vss
* the line as the core has it, clock held low: lvl_dn, cells 1-12 in a chain (12 is the dummy), cells 13-24 held still
xdn vss t0 vreg vss lvl_dn
xc1 t0 t1 p1 vreg vss scell
xc2 t1 t2 p2 vreg vss scell
xc3 t2 t3 p3 vreg vss scell
xc4 t3 t4 p4 vreg vss scell
xc5 t4 t5 p5 vreg vss scell
xc6 t5 t6 p6 vreg vss scell
xc7 t6 t7 p7 vreg vss scell
xc8 t7 t8 p8 vreg vss scell
xc9 t8 t9 p9 vreg vss scell
xc10 t9 t10 p10 vreg vss scell
xc11 t10 t11 p11 vreg vss scell
xc12 t11 t12 p12 vreg vss scell
xc13 vss t13 p13 vreg vss scell
xc14 vss t14 p14 vreg vss scell
xc15 vss t15 p15 vreg vss scell
xc16 vss t16 p16 vreg vss scell
xc17 vss t17 p17 vreg vss scell
xc18 vss t18 p18 vreg vss scell
xc19 vss t19 p19 vreg vss scell
xc20 vss t20 p20 vreg vss scell
xc21 vss t21 p21 vreg vss scell
xc22 vss t22 p22 vreg vss scell
xc23 vss t23 p23 vreg vss scell
xc24 vss t24 p24 vreg vss scell
* the mux bus's hold-down and lvl_up's VREG inverter (the tg switches add only well junctions)
xup 0 upo vreg vdd vss lvl_up
.ends

vdd vdd 0 {vdd}
vref vr 0 1.0
rref vr vref 10k
ven en 0 {vdd}
xl vref fbl en vregl vdd 0 vreg
vfbl fbl vregl 0
xlinel vregl vdd 0 idle_line
xh vref fbh en vregh vdd 0 vreg
vfbh fbh vregh 0
xlineh vregh vdd 0 idle_line
rlineh vregh 0 4.55k
.control
* one operating point a supply level (a swept DC analysis lost its way at ss, -20 C)
let vl = vector(5)
let vh = vector(5)
let k = 0
foreach sup 1.14 1.17 1.20 1.23 1.26
  alter vdd dc = $sup
  alter ven dc = $sup
  op
  let vl[k] = v(vregl)
  let vh[k] = v(vregh)
  let k = k + 1
end
let vreg_v = vh[2]
let line_light_mv = 1000*(vecmax(vl) - vecmin(vl))
let line_heavy_mv = 1000*(vecmax(vh) - vecmin(vh))
let line_mv = max(line_light_mv, line_heavy_mv)
echo "vreg_v = $&vreg_v"
echo "line_light_mv = $&line_light_mv"
echo "line_heavy_mv = $&line_heavy_mv"
echo "line_mv = $&line_mv"
.endc
.end
