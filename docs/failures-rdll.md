# rdll: design failures met, with cause and fix

Each entry: what was seen (schematic, tt 1.20 V unless said), its cause, and the fix now in the cells.

1. **Starving devices beside the switching node made the cell 7x too slow.** A first dcell put the starving NMOS
   and PMOS between the switches and MID. At VCTRL = 0.8 V a cell took 4.7 ns instead of about 0.4 ns. Cause: while
   a switch is open, the starving device next to MID is on with its far end floating, so its whole channel
   (gate area 12-26 um^2, 150-400 fF) moves with MID. Fix: starving devices at the rails, switches beside MID.

2. **A large rail-side starving NMOS left the delay nearly independent of VCTRL.** With MNS = 4u/6.4u at the rail, a
   cell's delay went only from 427 ps to 377 ps for VCTRL 0.6 to 1.2 V. Cause: MNS's drain sits at VSS between
   edges with its channel formed; when the switch closes, MID shares its charge with that channel (about
   Cox W L Vov / 3, more than MID's own swing charge), so MID drops most of the way at once. Fix: MNS = 1.5u/3u,
   whose shared charge is about a quarter of MID's, and an output inverter of 1u/2u at L = 0.35u. The area limit
   costs mismatch (an open item: sigma(cell delay) is above the 0.4% budget, see the report).

3. **A selected tap slowed its own cell by 118 ps.** With the cell's output inverter driving the next cell, a tapmux
   switch and a flop-path gate, turning the tap's switch on (nine-way mux node behind it) added 118 ps to that cell
   and 23 ps to the next; the taps' plain load alone cost 120 ps against an unloaded cell. Cause: the slow-ramp
   output inverter is weak. Fix: each dcell drives the next cell through OUT and its tap through its own
   two-inverter buffer; a selected tap now moves by 11 ps (the tap alone, both taps of a selected pair alike) and the
   line not at all. TAP16's OUT keeps its load through a dummy cell XL17.

4. **The phase detector locked 40-50 ps early.** TAP16 reached the bbpd_r flop through two inverters and TAP0 reached
   the clocks through two inverters with six flops on the second; the lock settled at D = T - 40 ps (lock_error
   39 ps). Cause: the flop's setup time (about 50 ps) plus unequal paths. Fix: TAP12 and TAP16 go straight to the D
   pins; the clock path's two inverters then about cancel the setup time (threshold at TAP16 - TAP0 = -5 ps, tt,
   measured with a swept skew).

5. **The FINE pump's currents lagged each bbpd_r change by 20-100 ns.** The switches sat between the mirror
   transistors and the rails. When a switch opened, the long mirror device's source node kept its charge on a large
   gate-source capacitance and went on feeding VCTRL (a decaying tail), and the sink mirror's gate node vnf was
   kicked by 23 mV and recovered over 15 ns. The limit cycle grew to 31 ps peak to peak. Fix: both FINE mirror
   devices always conduct and their currents are steered (to VCTRL, or to the opposite rail); the current now turns
   in under 1 ns: +83 nA up, -111 nA down.

6. **COARSE overshot the crossing by three steps (150 ps).** COARSE ran until the FINE flop set, one edge after
   bbpd_r read 0, and the edge then in flight added a third step; FINE at 4 ps a cycle then needed 40 cycles. Fix:
   the COARSE sink has a third series switch driven by bbpd_r itself (and FAST one driven by !win), so each gear's
   pump stops at the edge whose sample ends it.

7. **Bench: the step statistics started from the wrong values.** In ngspice `vector(4)` is 0, 1, 2, 3, not zeros;
   the min/max accumulators started from those. Fix: `vector(4)*0`.
