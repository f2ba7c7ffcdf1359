# Design failures met on the way

Each entry: what failed, its cause, the fix. Figures are from the runs named; "scratch" runs were hand-run decks at
tt, 1.20 V, 30 C on the schematic, not kept as benches.

## Simulation set-up and integration

- **Edges misplaced by 15 ps.** A chain of eight kit-sized inverters, trapezoidal integration at ngspice's default
  tolerances and a 200 ps step ceiling: the falling edge came 15 ps late against a 5 ps-step reference. Cause: the
  trapezoidal method's truncation-error control is loose on fast edges. Fix: `method=gear reltol=1e-4` for every
  run (signoff/sertel.toml [spice]); the same chain then lies within 2 ps of the reference.
- **Ten times too many time points.** `.tran 5p` caps ngspice's time step at 5 ps, so a 50 ns run of 160 MOSFETs took
  10,568 points (20 s) where 2,512 (8 s) give the same edges. Cause: the first argument of .tran is also the step
  ceiling. Fix: every bench uses a step of 50 to 200 ps and lets the error control choose.
- **Whole-sensor cost.** One PSP MOSFET evaluation costs about 3.6 us per Newton iteration here (ngspice rusage:
  6.6 s of load time for 11,419 iterations of 160 devices). The cost of a whole-sensor run is therefore set by its
  device count and its edges, and R11's budget of 1.5 min per simulated microsecond cannot be met by this kit's
  model with a thousand devices; see the README's table of simulation speed for the measured figure.

## Circuits

- **clkin wired backwards.** The kit's inverters take their ports as Y A VDD VSS; clkin was first written A Y, which
  shorts each output to the previous stage. Found in the first interpolator scratch run (TAP0 sat at 0.6 V). Fix:
  clkin and every kit-cell call checked against the kit's netlist.
- **ngspice refused m on a subcircuit call.** `XPR ... pi_unit m=32` failed with "0 formal but 1 actual params".
  Cause: ngspice passes m to a subcircuit as a parameter. Fix: the frozen replica pi_rep in cpath is written as the
  eight devices of cells/pi_unit with m = 32 (same sizes, one mismatch draw for the 32, which is pessimistic).
- **Dither loads left floating nodes.** The first obuf switched cap_cmim loads through NMOS switches; with a switch
  off, the cap's plate floated and the operating point failed (gmin and source stepping both failed). Fix: each load
  is an NMOS gate on the node whose source and drain sit on a driven control line (inverted channel when the line is
  low); no node floats, and the operating point converges at once.
- **Interpolator INL of 5 LSB.** With minimum-length enable devices and no added capacitance, the interpolator's
  summing node switched within about 300 ps of the first input, before the second had started: the two edges did not
  add, and the steps ran from 140 ps to 38 ps per four codes (scratch sweep of k = 0..32 in steps of 4, stand-in
  bias). 150 to 600 fF on the node alone left 2.2 LSB. Fix: enable devices of 1.5 um length make each enabled unit a
  current source once its input has switched, and 9.4 fF of cap_cmim per unit (300 fF on the node) slows the node
  past one tap spacing: 0.3 LSB at four-code steps in the same sweep.
- **The whole sensor found no operating point at -20 C.** The first whole-sensor run at -20 C stopped at once: gmin
  stepping, source stepping and the transient operating point all failed, with every latch (kit flops, the
  controller's bridges) and the regulator to be solved at once. Fix: every whole-sensor run powers up: the supply
  ramps from 0 V in 2 ns, so the run starts from the all-zero state, which always solves, as a chip does
  (benches/sertel_run.py).
- **A whole-sensor run on a moving netlist.** A run started while the DLL's pump cell was gaining two ports failed
  with "too few nodes". Fix: recorded runs start from a copy of the tree, taken when every block netlists.

## Controller (rtl, co-simulation, flow)

1. **Co-simulation library did not compile.** Cause: ngspice 45's Verilator shim (`verilator_shim.cpp`, linked by
   `ngspice vlnggen`) reads and writes port bits with `1 << i` on an int and declares `VL_DATA` with four
   arguments; Verilator declares the wrapper's 196-bit output vector as `VL_OUTW(&dout,195,0,7)` (five
   arguments), so the shim stopped with "macro VL_DATA passed 5 arguments", and a 33-64-bit port would have read
   wrong bits. Fix: `make cosim` copies the shim into build/cosim/shim, applies `rtl/vlnggen_wide_ports.patch`
   (bit accessors for every width, a variadic `VL_DATA`) and puts that copy first on vlnggen's sourcepath; the
   installed ngspice is not touched. The make rule fails if vlnggen took any other shim.
2. **vlnggen wrote `.so`.** Cause: vlnggen names its library after an argument ending in `.v`; with `.sv`
   sources the stem is empty. Fix: `make cosim` renames the one library it finds to `sertel_cosim.so`.
3. **Bench: back-to-back LOADs were one long pulse.** Cause: the bench raised LOAD for the next value in the
   cycle it lowered it, so the controller (which takes LOAD on its rising edge, by design) saw one load. Fix: the
   bench's `load` task holds LOAD low for a cycle after each pulse.
4. **Bench: codes one or two LSB low at tap boundaries (287 for 288).** Cause: the edge model released the
   reference edge only after the later multiplexer edge had arrived, with an output delay (0.55 ns) shorter than
   a tap spacing (0.625 ns), so at n odd with k = 0 the edge came late. The controller was right. Fix: the model's
   shaper, interpolator and buffer delay is 1.2 ns, longer than a tap spacing, as the circuit's slow interpolator
   edges (at least two tap spacings) make it.
5. **Bench: TRIM raised while measuring was tracked as a measurement.** Cause: the bench noted the new search
   before it changed TRIM. Fix: it changes TRIM first.
6. **`cell` as a variable name.** Cause: `cell` is a Verilog keyword (configurations); Icarus stopped with a
   syntax error. Fix: renamed `lcell`.
7. **ngspice 45 crashed on one deck title.** A scratch deck titled "ctrl co-simulation through lock and one
   conversion (EARLY held low: every trial bit kept, CODE = 511)" ended in a segmentation fault before any
   output; shorter titles with the same characters ran. Cause not found; the deck was retitled.

## Reference DLL (rdll, cp, dcell)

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

8. **At ss, 85 C, 1.14 V the loop did not lock in 1.3 us: COARSE moved only 10-28 ps a cycle.** The first cut
   (MNS 1.5u/3u, output inverter at L = 0.35u, reset to VDD) had a minimum delay of 6.3 ns there, so the COARSE span
   (2T/3 to T) began on the flat top of the delay-against-VCTRL curve, where a cycle's charge moves the delay little;
   at ff, -20 C the same pump gave 56-96 ps. Cause: a large part of each cell's delay did not depend on VCTRL (the
   chain inverter's slow edge and the switch turning on), and the diode pumps follow the cells' current but not that
   fixed part. Fix: a faster cell (MNS 2u/3u, output inverter at L = 0.2u, switches 1.5u/3u), an NMOS reset switch
   that starts the line at VDD - Vt instead of on the flat top, FAST allowed one edge past win, and the pump
   currents re-centred with a predictor (line delay and pump current against VCTRL per corner, open loop).

9. **The supply-step compensation first overshot.** With the VDD share of the filter at 1.73 pF (34 um square),
   tap 10 moved -24.7 ps for a 40 mV step; with no VDD share it moved +189 ps. Fix: 31.5 um square (1.49 pF)
   interpolated, +6.2 ps (first cut, tt 30 C).

## Core (sensing line, regulator, multiplexer, level shifters)

Each entry: what failed, why, and what was changed. All figures are schematic simulations (ngspice 45, IHP SG13G2
sg13_lv devices, kit cap_cmim and poly resistors), at the corner named.

### Sensing cell

1. **Short-channel cells have no temperature coefficient at VREG = 1.0 V.** A chain of 0.13 um inverters with
   cmim loads sped up with temperature (alpha = -0.11 at tt). Cause: the lv devices' halo raises the threshold at
   minimum length (NMOS Vth 0.47 V at 0.13 um, 0.28 V at 1 um), so at 1.0 V the device sits near its
   zero-temperature-coefficient bias and the threshold's fall cancels the mobility's. Fix: long channels. Measured
   on a 6-cell chain at 1.0 V (tt, -20/30/85 C): L = 0.35 um: 428 ps a cell, alpha 0.46, spread over five corners
   +-6.1%; L = 0.6 um: 724 ps, 0.68, +-3.8%; L = 0.8 um: 1083 ps, 0.71, +-3.0%; L = 1.0 um: 1550 ps, 0.75, +-2.4%.
   The cell uses L = 0.6 um. Open: the architecture's 340 ps cell and its alpha of about 0.9 are not both
   reachable with inverters at 1.0 V in this kit (see the resolution entry below).
2. **Current-starved and skewed cells did not raise alpha.** Starving devices with their gates on the rails
   (long channels at full drive, alpha 1.1-1.2 as single devices) gave alpha 0.44-0.75 with spreads of +-5 to
   +-11%; a slow-NMOS/fast-PMOS cell gave 0.64 at +-5.6%; a slow stage driving a fast one gave 0.63 at +-7.2%.
   Cause: with slow input ramps the switching thresholds decide much of the delay, and a threshold that falls
   with temperature makes the crossing earlier when hot. Fix: none taken; plain balanced inverters kept (lowest
   spread for their alpha).

### Path around the line

3. **The selected cell drove the whole mux bus.** At tt, tap 5: CKC to T0 356 ps, the selected cell 1260 ps
   against 806 ps for the others, tap to mux bus 288 ps, mux bus to lvl_up's first stage 469 ps; 1.6 ns of the
   5.6 ns path had a much lower temperature coefficient, and the path's alpha fell from the cell's 0.68 to 0.51
   (resolution 2.1 C/LSB). Cause: a long-channel cell (0.4 um NMOS) charging 24 tg junctions and the bus wire
   through the on tg. Fix: each cell buffers its own tap with a small inverter (every tap sees the same load,
   selected or not), and lvl_dn is a single replica inverter: path alpha 0.58, resolution 1.80 C/LSB at tt (core
   bench, tap 6). Open: the resolution row (1.5 C/LSB) and the architecture's 16 ps/C slope are not met; the
   slope at the trimmed tap is 10.9-11.1 ps/C at tt. With alpha at most about 0.75 for inverters at 1.0 V
   (entry 1) and the trimmed delay between 6 ns less one cell and 6 ns, the row needs a delay mechanism with a
   steeper temperature law than an inverter pair at VREG = 1.0 V.

### Regulator

4. **A plain NMOS-input stage had no headroom.** VREG settled at 0.945 V with 12 dB of loop gain (tt). Cause: the
   pass PMOS needs Vsg of 0.65-0.7 V at 100 uA (|Vth| about 0.6 V at short channel), so its gate sits near 0.5 V,
   below the input pair's common source (VREF = 1.0 V minus Vgs): the pair was in triode. Fix: a folded cascode;
   the fold nodes sit about 0.25 V below VDD, and the output can go down to 0.3 V.
5. **Neither pole alone could be dominant.** With a cascoded (high-resistance) gate node and a 15 pF output cap,
   the gate pole falls to kHz; making the gate dominant instead leaves the output pole below crossover when the
   line is idle. Fix: a lead-lag network from the gate to VDD (rppd in series with a cmim): high gain at DC, a
   resistive gate node above the zero, so the output capacitor is dominant at crossover, and the gate rides VDD
   steps through the capacitor. A 15 uA bleeder keeps the pass device's gm up when the line is idle.
6. **Cascode bias equal to the source bias.** The cascode-bias diode copied the fold sources' diode, leaving the
   sources 0.13 V; VREG moved 0.9 mV over 1.14-1.26 V at ff, 85 C. Fix: the cascode-bias diode at a quarter of the
   W/L (0.25 V for the sources); 0.6 mV at ff.
7. **Slow recovery and start.** When the clock started, VREG dipped 80 mV and took 130-200 ns a time constant to
   recover at ss, -20 C; start-up took 0.43 us (tt) and 0.69 us (ss). Cause: the lead-lag capacitor must follow
   the gate's move (about 0.1 V for the 10:1 load step, 0.7 V at start), slewed by the stage's 4.5 uA output
   current. Fix: the stage's current doubled (18 uA tail and fold sources) with the input pair in moderate
   inversion (same gm, twice the current), RZ and CC retuned; start 0.26 us (tt), 0.43 us (ss, over the 0.3 us
   budget). The recovery after the line starts still has a 70-100 ns tail (at ss, 85 C the delay at tap 6 is
   24 ps off at 300 ns and 1.6 ps off at 500 ns), so the core bench settles 500 ns and checks that the last two
   edges agree within 1 ps before it measures.
8. **Operating point lost at ss, -20 C.** The loop-gain and line benches failed to converge (NaN in gmin and
   source stepping) once the idle line's 24:1 mux hung on VREG, and a swept DC analysis failed part way.
   Cause: the mux bus floats whenever the tg gates are stepped down with the sources. Fix: the benches' idle line
   leaves out the mux (it adds only its well junctions to VREG), and the line bench solves one operating point per
   supply level, with FB tied to VREG through a 0 V source (without it the operating point at ss, -20 C was still
   lost at some supply levels: the convergence depends on the matrix order, so it stays fragile).
9. **A mirror pole inside the signal path.** The NMOS mirror (2u/3u) put a pole near 300 kHz in half of the signal
   path; it cost phase (heavy-load margin 56-60 deg at tt) and added a slow settling component. Fix: the mirror at
   1u/1.5u (the cascodes above it hold the output resistance): 62 deg light, 69 deg heavy at tt.
10. **VREG's answer to a 40 mV VDD step is 3.4 mV (budget 0.6 mV), tt.** Cause: at 0.2 V across it the pass
   device's intrinsic gain is about 8, so to hold VREG its gate must move 12% less than VDD (-18 dB, measured);
   above the loop's reach the gate follows VDD through CC and the pass device's own capacitance, and VREG's
   supply rejection flattens at -20 dB from 30 to 100 MHz. Open. A longer pass device (higher output
   resistance) needs a larger gate, so a lower RZ and a larger output capacitor with it; not done.
11. **VREG moves 0.95 mV over 1.14-1.26 V at ff, 85 C (budget 0.5 mV).** tt 0.40, ss 0.27, sf 0.63, fs 0.29 mV.
   Cause: the systematic offset of the folded stage changes with the bias current, which follows VDD through RB;
   at ff, 85 C the cascodes' output resistance is lowest. A PMOS-mirror variant of the stage (its diode side
   referenced to VDD like the output) gave 0.77 mV at ff but lost 8 dB of loop gain; not kept. Open.
12. **Alpha spreads +-14% over the five corners (budget +-3%); resolution 1.69-2.42 C/LSB (row 1.5).** The core
   bench at the trimmed tap (`make alpha-corners`, schematic): tt tap 6, alpha 0.579, 1.80 C/LSB; ss (1.14 V)
   tap 4, 0.481, 2.42; ff (1.26 V) tap 7, 0.644, 1.69; sf tap 6, 0.569, 1.79; fs tap 6, 0.595, 1.80. Cause: the
   cell's own law (0.66-0.71 over the corners) is diluted by about 0.7-1.4 ns of input stage, tap buffer, mux and
   level shifter, whose share is largest where the trim lands on a low tap (ss: tap 4, 5.11 ns, since tap 5 is
   6.03 ns); the 0.8 ns tap step leaves the trimmed delay anywhere from 5.2 to 6 ns. Open. Alpha follows the
   trimmed tap closely (tap 4: 0.48; tap 6: 0.57-0.60; tap 7: 0.64), so the architecture's fallback, a committed
   table alpha(M), would take up most of the spread; the resolution row needs a steeper delay law (entry 1).

## D path after the taps and C path (tapmux, pi, cpath)

Each entry: what failed, its cause, the fix. Figures are schematic simulations (ngspice, IHP SG13G2 models).

### Shaper stuck: EV and OD never rose, D stuck high after lock
- Seen: first run of the pi and dither benches at tt, 30 C, behind the locked DLL: EV rose only to 0.7-0.8 V in the
  5 ns low half of the tap, so the interpolator's summing node stayed high and D stopped toggling once the DLL
  reached its lock current.
- Cause: the shaper's bias devices (P 6u/2u on VPB, N 4u/6.4u on VCTRL) were sized against an earlier DLL cell;
  against the DLL's present bias mirror (MBN 0.75u/3u on VCTRL, diode MBP 2u/0.5u giving VPB) the PMOS carried
  0.75 of the mirror current and the NMOS 2.5 of it, so the rising ramp was more than three times slower than the
  falling one and could not finish in half a period.
- Fix: the shaper's bias devices now have the mirror's own lengths and four times its widths (MNB 3u/3u, MPB
  8u/0.5u): both ramps carry four mirror currents (two DLL cell currents) at every corner and temperature, about
  1.6 ns (10-90%) falling and 1.2 ns rising into the 32 unit inputs at tt.

### Phase detector decided 80-100 ps early, and drifted with temperature
- Seen: scratch bench of bbpd_m alone (two obuf edges into the first cut's kit flops, bisection on their skew,
  tt): the flop clocked by D read C as early only when C led D by 79 ps at -20 C, 98 ps at 30 C and more than
  100 ps at 85 C.
- Cause: a flop clocked by D and sampling C decides where C leads D by the flop's setup time (the data must pass
  the kit flop's input inverter and transmission gate before the master closes), about 100 ps (5 LSB) for
  sg13g2_dfrbp_1, and that setup time drifts by more than 1 LSB over -20 to 85 C: a flat C/D offset of 5 LSB
  that is not flat in temperature, against the architecture's 1 LSB.
- Fix: see cpath: bbpd_m is a mutual-exclusion element of two cross-coupled kit NAND gates (D and C on the
  matching inputs, so the decision sits at zero skew up to mismatch), and a kit flop clocked by a delayed D only
  holds the decision for the controller.

### Interpolator steps bent by the shapers' load (INL)
- Seen: scratch sweep (stand-in bias, tt): the EV ramp's mid-point moved by 55 ps between k = 0 (all units on
  EV) and k = 32 (none), and OD's the other way, so the spacing of the two ramps changed with the code and the
  interpolator's INL reached 0.5-0.9 LSB.
- Cause: in an enabled unit the input PMOS's drain node (between it and the long enable) sits at the summing
  node's low level before the edge and jumps to VDD when the input falls, kicking charge through the input
  device's gate-drain capacitance into EV; in a disabled unit that node already sits at VDD. Each enabled unit
  so loads its ramp more than a disabled one, and the ramp's timing follows the number of enabled units.
- Fix: the unit's input devices are minimum width (0.15u/0.13u, P and N). The kick then moves the ramps by under
  1 ps over the code (scratch, same conditions) and INL fell from 0.41 to 0.16-0.27 LSB; the enables alone set the
  unit current, and the 32 inputs load each shaper about four times less, so the shaper's bias was resized for its
  ramp (see the shaper).

### Dither steps eight times too large
- Seen: first dither bench at tt behind the locked DLL: the C path came 41.7, 79.3 and 114.7 ps later for DTHB =
  10, 01, 00, against 4.9, 9.8 and 14.6 ps (1/4, 1/2, 3/4 LSB).
- Cause: the dither loads sat on obuf's middle node Y, driven by the weak first inverter whose input is the
  interpolator's slow summing node: there a few fF cost tens of ps, and the step followed the summing node's slope.
- Fix: the two loads moved to obuf's output, driven by the second inverter with a sharp edge (scratch: 2.8 ps for
  1u x 0.3u, within 15% for summing-node ramps of 1 to 2.5 ns); MV0 2u x 0.3u and MV1 4u x 0.3u give the quarter
  and half steps (dither bench). Both paths carry the same obuf, the D path with its lines parked high.

### Shaper ramp tripled when the DLL cell changed
- Seen: scratch at the new DLL cell's lock bias (VCTRL about 0.53 V, tt): the shaper's falling ramp was 3.4 ns
  (10-90%) and the INL 0.73 LSB.
- Cause: the DLL's cell and bias mirror were resized (cell starving NMOS 2u/3u, mirror 1u/3u), and the cell now locks
  at a lower VCTRL, where the shaper's NMOS (sized against the old mirror) carried about 40% of the current needed.
- Fix: the shaper's bias devices now take the cell's starving lengths (MNB 4.7u/3u, MPB 8u/0.5u), sized for a
  1.4-1.5 ns falling ramp at the new lock point; the pi bench prints the ramp (ramp_ns) so that a later change of the
  cell shows there first.
