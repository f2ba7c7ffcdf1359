vreg: regulator loop gain at the sensing line's lightest and heaviest load
* The loop is broken inside the regulator: the vreg leaf has its feedback input FB as a port (the core ties it to
* VREG), and here a series AC source between VREG and FB injects the test signal. FB is a gate, so the voltage
* injection is exact: loop gain T = -v(vreg)/v(fb).
* Lightest load: the line idle (clock stopped): the real line (lvl_dn, 24 cells and the dummy) hangs on VREG,
* drawing leakage only; the regulator's own 15 uA bleeder is the minimum load. (The mux adds only well junctions;
* left out, since its bus floats while sources are stepped and the operating point was lost at ss, -20 C.)
* Heaviest load: the line running at 100 MHz draws C*V*f, linear in VREG, so its small-signal load is VREG/I; the
* line's average current (about 175 uA at tt and 185 uA at ff for the 12 running cells, lvl_dn, mux and lvl_up's
* VREG inverter: the core bench's supply current less the regulator's own) with margin, 220 uA, is 4.55 kOhm, in
* parallel with the same idle line. Both regulators see VREF = 1.00 V through 10 kOhm and EN high.
* Prints phase_margin_deg (the worse of the two), loop_gain_db (the lower DC loop gain), ugf_mhz (the heavier
* load's, the faster loop), and each load's figures.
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

* lightest load
xl vref fbl en vregl vdd 0 vreg
vinjl fbl vregl dc 0 ac 1
xlinel vregl vdd 0 idle_line
* heaviest load
xh vref fbh en vregh vdd 0 vreg
vinjh fbh vregh dc 0 ac 1
xlineh vregh vdd 0 idle_line
rlineh vregh 0 4.55k

.control
ac dec 40 1 2e9
let tl = -v(vregl)/v(fbl)
let th = -v(vregh)/v(fbh)
let magl = db(tl)
let magh = db(th)
let phl = 180/pi*cph(tl)
let phh = 180/pi*cph(th)
meas ac gain_light_db find magl at=1
meas ac gain_heavy_db find magh at=1
meas ac ugf_light when magl=0 fall=1
meas ac ugf_heavy when magh=0 fall=1
meas ac phu_light find phl when magl=0 fall=1
meas ac phu_heavy find phh when magh=0 fall=1
let pm_light_deg = phu_light + 180
let pm_heavy_deg = phu_heavy + 180
let phase_margin_deg = min(pm_light_deg, pm_heavy_deg)
let loop_gain_db = min(gain_light_db, gain_heavy_db)
let ugf_mhz = ugf_heavy/1e6
let ugf_light_mhz = ugf_light/1e6
echo "pm_light_deg = $&pm_light_deg"
echo "pm_heavy_deg = $&pm_heavy_deg"
echo "ugf_light_mhz = $&ugf_light_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_gain_db = $&loop_gain_db"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
