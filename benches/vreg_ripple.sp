vreg_ripple: regulator output under the ripple row's 40 mV 12.5 MHz supply square, as the sensing line sees it
* The regulator (vreg leaf) at the line's heaviest load (4.55 kOhm beside the idle line, as in the vreg bench),
* VREF = 1.00 V through 10 kOhm, EN high. VDD is the corner's supply plus a 40 mV peak-to-peak square (1 ns edges),
* its rising edges at 200 ns + 80 ns k. An edge launched by a clock edge spends about 1 to 8 ns after it in the line,
* so the line's delay follows VREG averaged over that window (8.7 ps a mV on a 6 ns path).
* Prints win_P_mv: VREG's mean over [P + 1, P + 8] ns after a rising ripple edge, less its mean over the period, for
* P = 0, 10, ... 70 ns, in the fifth ripple period; window_mv: the largest of their magnitudes.
.include ../build/xschem/vreg.spice
.include ../build/xschem/scell.spice
.include ../build/xschem/lvl_dn.spice
.include ../build/xschem/lvl_up.spice

.subckt idle_line vreg vdd vss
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
xup 0 upo vreg vdd vss lvl_up
.ends

* supply: the square in series, low (20 mV under the corner's supply) until its first rising edge
vsup vs0 0 {vdd}
vrip vdd vs0 pulse(-0.02 0.02 200n 1n 1n 39n 80n)
vref vr 0 1.0
rref vr vref 10k
ven en 0 {vdd}
xv vref vreg en vreg vdd 0 vreg
xline vreg vdd 0 idle_line
rline vreg 0 4.55k

.save v(vreg)
.control
tran 50p 600n
meas tran vmean avg v(vreg) from=520n to=600n
let dv = 1000*(v(vreg) - vmean)
let window_mv = 0
meas tran win_0_mv avg dv from=521n to=528n
let window_mv = max(window_mv, abs(win_0_mv))
meas tran win_10_mv avg dv from=531n to=538n
let window_mv = max(window_mv, abs(win_10_mv))
meas tran win_20_mv avg dv from=541n to=548n
let window_mv = max(window_mv, abs(win_20_mv))
meas tran win_30_mv avg dv from=551n to=558n
let window_mv = max(window_mv, abs(win_30_mv))
meas tran win_40_mv avg dv from=561n to=568n
let window_mv = max(window_mv, abs(win_40_mv))
meas tran win_50_mv avg dv from=571n to=578n
let window_mv = max(window_mv, abs(win_50_mv))
meas tran win_60_mv avg dv from=581n to=588n
let window_mv = max(window_mv, abs(win_60_mv))
meas tran win_70_mv avg dv from=591n to=598n
let window_mv = max(window_mv, abs(win_70_mv))
echo "window_mv = $&window_mv"
.endc
.end
