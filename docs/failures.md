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

8. **The trim landed one clock period off on the slow cell (R12).** The trim bisected taps 1..24 from tap 12.
   With the first cut's cell at ss (0.92 ns a cell at 30 C, 24 cells over two periods) tap 12 lies 5.9 ns after
   the reference at N = 307; bbpd_m reads edges modulo T, so it read "precedes", and the search went 12, 18, 15,
   16, 17 to M_C = 16 (the true answer is 5). The bench could not see it: its edge model had 0.34 ns cells, and
   its expected tap came from the same modular reading. Fix: the trim bisects only the bracket [M_LO, M_HI]
   (provisional 5..13: the taps within T/2 of the reference at every corner, set with the sensing cell of R16),
   from lo = M_LO - 1 and hi = M_HI + 1, first trial (M_LO + M_HI) / 2 = 9; the edge model uses the real cell
   (0.50-0.80 ns, and 0.92 ns as a seed of its own) with the paths' fixed delays; the bench's expected tap is the
   largest tap whose edge precedes the reference in true time, and every trial must lie within T/2 of it.
   Run: ctrl bench `+wrap` (0.92 ns cell, 30 C): bracket [5, 13] gives trials 9, 6, 5, M = 5, failures = 0; the
   same bench with the bracket forced to [1, 24] gives trials 12, 18, 15, 16, 17 and failures = 52
   (tests/test_ctrl_trim_wrap.py keeps both).

9. **A failed bench compile ran the old bench.** The Icarus rules of mk/ctrl.mk piped iverilog through a filter
   and then tested only that a .vvp existed, so a syntax error left the previous build in place and `make
   ctrl-bench` printed that build's `failures = 0`. Fix: the rule removes the .vvp first and fails on iverilog's
   own exit status (PIPESTATUS). Run: a syntax error in the bench now stops `make ctrl-bench` with "iverilog
   failed".

10. **Bench: the edge model's FINE mode was one bit wide.** The mode for random BBPD runs (2) was stored in a
    `bit`, so it became 0 (a square wave of one cycle a level) and the first "runs of 1 to 4" lock times
    (6 cycles) were the square wave's. Fix: an `int`. Run: ctrl bench, runs of 1 to 4 now lock 11-14 cycles after
    FINE.

11. **The controller's README (Clocking) said it acts from the second edge after RST_N rises.** The reset synchroniser
    releases the registers just after the second edge, so the third is the first that acts (the whole-sensor
    deck: RST_N up at 5.1 ns, edges at 10 and 20 ns held, 30 ns the first; its 38-52 ns LOAD is taken at 40 ns, a
    LOAD over 10 ns only is lost). Fix: the README states the third edge; the bench has the deck's timing (R15). Run: ctrl
    bench, every seed: M = M_IN after the 40 ns edge, M = 0 for the 8.1-12 ns LOAD; tests/test_ctrl_cosim_r15.py
    through ngspice's d_cosim: M = 7 at 45 ns, 0 at 35 ns.

12. **Open: the lock rule rests on short BBPD runs, and the transistor DLL's FINE regime has long ones.** The rule
    (4 alternations of BBPD within 16 cycles) needs runs of one BBPD value of about 4 cycles or less. In the edge
    model, random runs of 1-4 cycles lock 11-14 cycles after FINE at every TAP0 phase, and the bang-bang loop with
    a pump latency of 0-2 cycles locks 4-18 cycles after its walk back (once 55, with 5 ps rms spread); a
    noiseless limit cycle has runs of 2L + 1 cycles for a pump latency of L; runs of 6 or more (L of 3 or more)
    never lock: LOCK_FAIL after 512 cycles (`+lockstudy`). The dll bench at tt (the working tree's rdll, its own
    per-cycle D printout; bbpd_r's threshold taken at T, and at -5 and +5 ps):
    - -20 C: FINE entered 180 ps above T, walked back at about 3.5 ps a cycle for about 50 cycles, then wandered
      about +-20 ps with BBPD runs of 1, 1, 5, 10, 3, 11, 1, 2, 2, 1, 7, 5 cycles; the rule fired 57-58 cycles
      after FINE, only because a cluster of short runs came about 8 cycles after the walk back.
    - 85 C: FINE entered 100-117 ps above T, walked back for about 40 cycles, then a limit cycle of about
      +-15 ps and 20 cycles a period, runs of 8, 14, 6 (10, 10, 10 at +5 ps): the rule never fired in the 69
      cycles of FINE that the run holds (the bench's own criterion calls it locked, 4 ps off, at 1.28 us).
    So the whole sensor can sit without LOCKED, hence without CODE_VALID, until LOCK_FAIL 512 cycles after
    DLL_RST: the likeliest reason the tt run had no code at 2.75 us. Not changed here: the rule is the
    architecture's (R1-R3) and the model follows it (R10). On these two runs, 2 alternations within 16 cycles
    fire 48-51 cycles after FINE at -20 C and 45-49 at 85 C (just after the walk back; FINE's walk back has no
    alternation, and WIN still guards T/2); 4 within 32 fires at -20 C but not reliably at 85 C. The other way
    is a FINE loop whose BBPD runs stay at 4 cycles or less, and a COARSE overshoot of one step (the 100-180 ps
    seen here cost 40-50 cycles of walk back, against R17's 70-cycle lock budget). Run: dll bench tt -20 and 85 C
    (signoff sim, build/ctrl_work/dll_tt), the rule applied by a scratch script to its printout; ctrl bench
    `+lockstudy`.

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

10. **The faster cell first read win far too early (at D = 4.9-5.7 ns instead of 6.67 ns).** win reads TAP12's
    level, so its lower limit rests on falling edges. With the PMOS bias mirror at 1:1 the faster cell's falling
    edges were 40-145 ps a cell slower than its rising ones (its PMOS at L = 0.5u and the NMOS at L = 3u bend
    differently against VCTRL), which moved that limit down by 13 times the difference; COARSE then started at
    5.7 ns (tt) and 5.1 ns (ss, 85 C) and the lock took 1.25 us. Fix: the bias diode MBP narrowed from 2u to 1.5u
    (PMOS current 4/3 of the NMOS's): the difference is now -36 to +39 ps a cell where win switches, and FAST hands
    over to COARSE at 7.7 ns (tt) and 6.0 ns (ss, 85 C).

11. **FINE scaled down for a smaller limit cycle made the lock too slow.** With the FINE mirror at 0.3u/22.3u the
    FINE step was about 2 ps at tt and 1 ps at ss, 85 C, and walking back the COARSE overshoot (90-145 ps) took
    60-90 cycles. The cycle-to-cycle spread of D in lock (about +-15 ps) did not shrink with it: it comes from the
    higher VCTRL gain of the faster cell (about 70 ps/mV at lock against 42), not from the FINE step. Fix: FINE back
    to 0.3u/15.6u (about 3 ps at tt); the spread is an open item.

12. **The faster cell undid the supply compensation.** With the filter's VDD share left at 1.49 pF (31.5 um square,
    right for the first cut), tap 10 moved +33.9 ps for a 40 mV step; the faster cell's open-loop move without any
    VDD share is +305 ps (first cut: +189 ps). Fix: 32.9 um square (1.62 pF), interpolated from 31.5, 33.6 and
    40 um runs: +9.7 ps (tt, 30 C). The move changes by about 160 ps per pF of VDD share here, so the cancellation is
    tied to the cap's corner; it is checked at tt only.

13. **The dll bench has no operating point at ss, -20 C, 1.14 V** ("timestep too small" in the transient
    operating point, reported at the clock input node). Starting the transient from zero (uic) instead ran, but the
    line then came out of reset with D = 20-30 ns (ss -20 C, sf 85 C), above 4T/3, where win never reads 1, and
    FAST drove the line to its maximum delay. Cause of the failing operating point not found yet; uic reverted.
    Open: a start-up case worth keeping as a row (the reset must bring D below 2T/3 from any VCTRL).

14. **σ(cell delay) was 1.5-2.1% a draw, five times the 0.4% budget, and the tap buffer carried the largest share.**
    Measured with fixed-seed draws before any timing work (dll_cell bench, tt, 30 C, VCTRL 0.55 V, 16 separate cells
    a sample): 2.11, 1.53, 1.71, 1.03% on four draws. Split by switching the kit's mismatch off in all devices but
    one group (sample 1): the starving NMOS 1.08%, the chain inverter (MPI 2u/0.2u, MNI 1u/0.2u) 1.03%, the tap
    buffer (minimum-length, 0.5u NMOS) 1.50%, the switches and MPS 0.42%. A selected tapmux switch also adds a
    systematic 10 ps to its tap (two taps of the bench's mux code), which the mismatch bench now keeps out by leaving
    every switch off. Fix (partial): tap buffer 2u/0.26u, 1u/0.26u, 4u/0.2u, 2u/0.2u (its share 0.84%), chain
    inverter 3u/0.4u with 1.5u/0.4u, starving NMOS 4u/3u; the budget is still missed (see 15).

15. **A starving NMOS sized for matching flattened the delay curve.** At 4u/6u (four times the first cut's area, the
    same W/L) the line went from 4.3 ns at VCTRL = 1.2 V only to 5.6 ns at 0.52 V (tt, falling edges to 17 ns),
    as the design review's R19 foretold: at each rising edge MID shares its charge with the starving device's
    channel (about half its gate capacitance sits at its drain while it is in triode), a step that VCTRL does not
    control. Fix: 4u/3u, twice the first cut's width at its length, with the chain inverter's load on MID grown in
    step, so the curve keeps its shape (4.5 ns at the top, 10 ns at 0.52 V, tt). The area that matching asks for
    (about 25 times the first cut's for 0.4%) cannot be had in this topology: what it reaches is recorded with the
    dll_cell figures, and the error budget's tap-spacing share moves.

16. **The reset point did not depend on the process: VDD - Vt of an NMOS switch (R14).** Replaced by a diode of the
    cells' length fed from VDD through a 1.2 kOhm rppd while RST is high: VCTRL 0.656 V (ss, -20 C) to 0.701 V
    (ss, 85 C), 6.7 ns from TAP0 to TAP16 at ss -20 C from the open-loop curve, settled within the 40 ns reset.

17. **win's lower limit rested on falling edges (again).** With TAP0's rising edge sampling TAP9's level, win turns
    on when TAP9's falling edge comes after the sample, so FAST stopped at D_fall = 8.9 ns, i.e. 8.1 ns of rising
    delay at tt (falling edges 10-15% slower near lock) and later at sf. Fix: TAP0's falling edge samples TAP9
    inverted, so win = 1 means the edge has not yet reached TAP9 half a period after it left TAP0: rising edges only.

18. **No lock within 0.8 us at ss: FINE walked back two COARSE steps at 2-3 ps a cycle.** dll bench, ss, from a
    supply ramp, before the early detector: reset 6.83 ns (-20 C) and 7.56 ns (85 C); FAST 130-250 and 75-143 ps a
    cycle; COARSE 47-54 and 28-37 ps; but COARSE stopped only when bbpd_r read 0, and the edge in flight plus the
    one-cycle latency carried D to 10.099 ns (-20 C) and 10.059 ns (85 C). FINE then needed 37 and more than 30
    cycles to cross T, and the controller's rule found no 4 alternations by the end of the run (lock_cycles 999;
    last-cycle error 3.4 and 13.6 ps). Fix: COARSE stops, and FINE starts, on an early detector (TAP16 two kit
    inverters late), so the overshoot ends near T.

19. **FINE's limit cycle sits on one side for 7-14 cycles, so the controller never counts 4 alternations.** dll
    bench with the early detector, from a supply ramp: FINE now starts within 10 ps of T (ss -20 C: 10.007 ns at
    cycle 32; ff -20 C: 10.051 ns at cycle 32), but D then swings 9.993-10.028 ns (ss, -20 C; period about 25
    cycles, FINE 2.5 ps a cycle) and 9.989-10.051 ns (ff, -20 C; period about 14 cycles), reversing only about 6
    (ss) and 3-4 (ff) cycles after it crosses the detector's threshold, as if the loop held a delay of that many
    cycles, or the detector a hysteresis of about 30 ps. BBPD read by the controller's rule alternates once every
    7-14 edges, 1-2 alternations in any 16: lock_cycles 999 in both runs, though every cycle after cycle 32 is within
    one LSB of T. Cause not found yet (candidates: a slow branch on VCTRL, such as the reset diode MRD's gate on its
    floating source; the detector flop's setup against its clock path). Open: find the lag; until then the dll_lock
    figure is written as failing (lock_error_ps = 10000 without LOCKED).

20. **The lag of 19 was the bbpd_r flop's own hysteresis, about 20 ps, not the pump.** dll_fine bench (new: starts at
    the lock VCTRL, FINE from cycle 2, prints per cycle D, the flop's margin, bbpd_r, VCTRL and the pump's nodes),
    tt -20 C, build/fine_work/h_base: the pump reverses VCTRL in the first cycle after bbpd_r flips (+65 to +96 uV
    a cycle before, +14 in the flip's cycle, -55 after), but bbpd_r went 0 -> 1 only when TAP16 led CLK by 92 ps
    (D = T + 0.7 ps) and then stayed 1 while the lead fell to 75 ps (D = T + 18 ps), where it had read 0 at 79-87 ps
    on the way in. The kit flop alone shows it (build/fine_work/flop, tt -20 C, 5 ps steps of its D edge against its
    clock, rdll's clock path and loads): it reads 1 from 22.5 ps of source lead when Q was 0 and holds 1 down to
    2.5 ps when Q was 1. Cause: sg13g2_dfrbp_1's slave transmission gate opens onto the master's output (which also
    drives the master's keeper) as the master closes, so the old state kicks a close decision its way. The other
    candidates measured in the same run: the floating diode nodes are static (rd 0.514 V, c1 0.632 V, both off; f1
    creeps 0.33 -> 0.38 V over 300 ns, well under a pA); the steering node x jumps 0.71 -> 0.51 V and y 0.49 ->
    0.40 V at the flip, but VCTRL turns within the same cycle, so their kick is below one FINE step; the loop
    latency is the designed one cycle. Fix: bbpd_r as two kit latches (sg13g2_dllrq_1, then sg13g2_dlhrq_1), which
    have no path back into the first latch: no hysteresis within the test's 5 ps steps. Their setup is about 40 ps
    shorter than the flop's, so they get their own light clock inverter from CK1 (CKB), which puts the decision
    within about 5 ps of D = T at tt -20 C by the same test. dll bench with the fix (build/fine_work/full_ttc,
    full_ssh): at tt -20 C bbpd_r now flips after runs of 2-5 cycles and LOCKED rises at 67 cycles from DLL_RST,
    but the decision sits at D = T + 25 ps, not T + 5, so lock_error_ps = 32.7 (limit 19.5); at ss 85 C it sits at
    T + 37 ps and FINE (1-3 ps a cycle) was still walking up to it at the end of the 0.8 us run: no LOCKED
    (lock_cycles 999, last cycle +42 ps). Open: move the decision to T (the latch's D or clock delay), and rerun
    the five corners.

21. **The latch pair's decision sat 25-37 ps past T; the first data-side fix overshot to 30-40 ps short of it.**
    dll bench (0.8 us) and dll_fine bench, schematic, tt -20 C / ss 85 C, each variant in its own run folder
    (build/signoff/dll.*, fine.*): TAP16 straight on D, latches on their own light clock: the loop dithers about
    D = T + 25 / T + 37 ps (lock error 32.7 ps, ss no LOCKED). TAP16 through one inverter, sampled inverted:
    T - 30 / T - 40 ps (the latch's setup for falling data is some 40 ps longer than for rising data, so one
    inverter moved the point by 55-77 ps). Two inv_1 (the early detector's): T - 30 / T - 25 ps. Two inv_2 of
    its own: T - 14 / T - 17 ps. Two inv_2 with the latches on CLK (the flops' clock, one light load later):
    T + 0 / T - 2 ps. Cause: the decision is the clock path's delay less the data path's and the latch's setup,
    and with TAP16 bare the data path was zero. Fix: TAP16 through two inv_2 of its own, the latches on CLK, so
    both paths are two kit inverters from their taps and track over the corners. dll bench with the fix: ss 85 C
    LOCKED after 69 cycles, lock error 6.3 ps; tt -20 C dithers within -11..+5 ps of T but its BBPD runs of 3-6
    cycles gave 4 alternations in 16 cycles only after the 0.8 us run's end (the FINE walk back from a COARSE
    overshoot of +96 ps took 25 cycles). Open: the FINE walk at tt and the runs' length (next items).
22. **At fs -20 C the FINE loop never gives 4 alternations in 16 cycles; elsewhere it takes up to 85 cycles.** dll
    bench (1.0 us), five corners at -20 and 85 C, build/signoff/dll.corners, schematic, with the fix of 21: LOCKED at
    nine of the ten points, 54-85 cycles after DLL_RST, lock error 6.4-16.7 ps; at fs -20 C BBPD runs of 4-9 cycles
    and D swings from T - 21 to T + 2 ps: no LOCKED in 1.0 us. Cause, seen in the whole sensor's trim run at tt
    (VCTRL read each cycle from build/signoff/sensor.tt, trim30): at each BBPD flip VCTRL first jumps about 0.1 mV the
    wrong way, about three cycles' worth of the FINE current (+0.05 mV a cycle up, -0.03 down), because the idle
    steering node x waits at VDD - Vt (0.67-0.71 V) and y at |Vtp|, 0.15 V off VCTRL, and the switches' own charge
    lands on VCTRL as well; each run of one BBPD value is lengthened by the cycles that undo it. Tried, each in its
    own run folder: (a) the dump switches removed (dll_fine, tt -20 C and ss 85 C) and (b) the dumps swapped so that
    x idles below VCTRL and y above it (dll bench, tt -20 C and ss 85 C): in both the loop froze with BBPD = 1 and
    VCTRL flat within 0.01 mV for 7-40 cycles, D 5 ps short of T: the down path carries no current once x has idled
    low, which is not understood yet; (c) the VPB mirror at four times its current (XMBN 8u/3u, XMBP 6u/0.5u, VPB's
    time constant from about 14 ns to about 4 ns): tt -20 C locked after 78 cycles (76 before), 12.9 ps. All three
    reverted. Open: a pump whose switching charge cancels (dummy switches or a VCTRL-following dump), then the lock
    budget of 70 cycles and fs -20 C.
23. **Dumps at VCTRL's level alone halved the kick but did not remove it.** The four dump switches were moved to a
    node vr held near VCTRL by a fifth-current copy of the VPB branch (MVP 0.3u/0.5u into the diode MVN 0.5u/3u). In
    dll_fine (tt -20 C, schematic) the idle x moved from 0.71 V to 0.51 V, against VCTRL 0.52 V. The pump alone
    (benches/cp_kick.sp, seven corner points, schematic) still kicked +35 to +44 uV as the sink turned on and -35 to
    -47 uV as the source turned on, both the wrong way, about half a FINE step. Cause: MD2 and MU1, both gated by BB,
    put their channel and overlap charge on d1 and u1, which are VCTRL while FINE is on. Fix: half-size dummies MDX
    and MUX gated by BBN, both ends on d1 and u1. cp_kick at -20 C: sink kick +38 to +125 uV and source kick -27 to
    -59 uV before, -7.7 to +2.8 and -5.3 to -8.9 uV after (-2.5 to -12 uV at 85 C), against a FINE step of 42-128
    uV a cycle. The dll bench (1.0 us, schematic, build/signoff/dll.pump/k.a2.*) then locks at all ten corner and
    temperature points, fs -20 C included: 4.7-14.3 ps after 47-74 cycles. The pump alone with the dumps removed did
    not freeze in a quick check (tt -20 C: x swung 0-0.52 V and the kick went the right way), so the freeze of 22
    (a) and (b) is not a property of the pump alone; it was not pursued.
24. **fs 85 C takes 74 cycles to lock (budget 70).** dll bench, build/signoff/dll.pump/k.a2.fs85, schematic. Cause:
    the sink and source steps differ at fs 85 C (84 against 68 uV a cycle, cp_kick), so bbpd_r's runs are 3 and 5
    cycles and 4 alternations take the full 16, after a 22-cycle FINE walk from T + 47 ps. Open: the sink's mirror
    ratio against the source's over the corners. tt -20 C locks at 69 cycles with one to spare: COARSE still
    overshoots to T + 96 ps there (the early detector, 21), and FINE walks back for about 25 cycles.
25. **A detector threshold a fixed margin before T: every delay added to the detector grows at ss 85 C, where
    COARSE's steps are the smallest.** dll_det bench (benches/dll_det.sp: TAP0 and TAP16 from two dcells at VCTRL =
    0.54 V, TAP16 moving 2 ps a cycle through T, rdll's sampling network; schematic, on 156711e with trtol 1 and e1a25b7's C path, `make dll-det`
    points by hand): rdll's detector decides only 27.3 (tt -20 C), 23.0 (tt 85 C), 37.8-41.2 (ss 85 C), 16.8-17.9
    (ff -20 C) and 15.2 ps (fs 85 C) before bbpd_r, since bbpd_r's data took two inverters as well (21). In the dll
    bench COARSE stops at the first cycle whose D passes the threshold (T - 30 to T + 40 ps) and the pump's last
    edge adds about 0.6 of a step, so FINE starts 35-85 ps past T where the steps are 50-70 ps (tt) and walks back
    20-22 cycles (26). Tried in dll_det, each beside rdll's detector: an rppd (0.5u by 6u) with a 2.6u cmim between
    the inverters: 101 ps (tt -20 C), 86 (fs 85 C), more than 170 (ss 85 C); resistor-dominated RCs (rppd 0.5u by
    24-60u with no cmim or 1.2-2u): more than 150 ps at tt -20, ss 85 and ff -20 C; the detector's flop clocked by
    TAP0 itself (the clock's two inverters skipped): 103 (ff -20 C) and more than 150 (tt 85, ss 85 C); a cmim of 1.5u
    square on the first inverter's output: 30 (ff -20 C), 42 (tt 85 C), 68 (ss 85 C); 2.5u: 47, 68, 109. Cause: every
    added delay is a kit gate driving a load, about 2.2 times slower at ss 85 C than at ff -20 C, while the margin
    that centres COARSE's end on T (about 1.1 COARSE steps) is about 35 ps at ss 85 C (steps 24-33 ps), 55 at tt
    85 C and 75-100 at tt and ff -20 C (65-92 ps): the opposite trend. A 2.5u cmim would centre tt 85 C but start
    FINE about 45 ps short of T at ss 85 C (FINE 1.8 ps a cycle: about 25 more cycles there). Not copied into rdll.
    Open: a margin that follows COARSE's step, or COARSE steps that spread less over the corners (so that one
    margin serves all).
26. **A wider FAST sink (1.6u against 1.3u) does not bring the lock under 60 cycles.** dll bench from EN, ten points,
    `make dll-corners DLL_J=3` on e1a25b7's rdll with 156711e's interpolator (schematic, trtol 1): LOCKED after 64 (tt -20 C), 68 (tt 85 C), 40 (ss
    -20 C), 55 (ss 85 C), 53 (ff -20 C), 52 (ff 85 C), 55 (sf -20 C), 55 (sf 85 C), 69 (fs -20 C), 73 (fs 85 C)
    cycles, lock error 3.4-10.4 ps; FAST's least step 92-218 ps a cycle (sf 85 C to ff -20 C; tt 85 C 100.6 against
    80.7 before), largest 554 ps (ff -20 C), FAST now ends 460-870 ps short of T. On 156711e at trtol 1 tt took 51
    (-20 C) and 76 (85 C). Cause: where COARSE's last step falls against the early detector's threshold (25) decides
    the rest. FINE starts at +84 (tt -20 C), +54 (tt 85 C), +112 (ff -20 C), +95 (fs -20 C) and +61 ps (fs 85 C)
    and walks back 20-25 cycles at 3-5 ps a cycle; where it starts within 10 ps of T (ss at -20 and 85 C) the lock
    takes 40-55 cycles, COARSE's 24-33 ps steps costing 27 cycles at ss 85 C. The sink is kept (the FAST budget, four
    fewer FAST cycles at tt 85 C). Open: the detector's margin (25), then COARSE's spread. With the interpolator's
    heavier shaper bias on VCTRL and VPB (`make dll-corners` on e1a25b7's circuits (before it was committed), schematic, trtol 1) the ten points locked
    after 57, 62, 49, 66, 58, 51, 53, 65, 62 and 64 cycles (same order), 3.0-11.7 ps: five above 60.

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

### Second cut (the long-NMOS sensing cell of R16, the lean path after the line, the regulator resized)

#### Sensing line and path

1. **The first cut's trimmed tap at tt sat 43 ps from the trim's limit with a 7..12 mux.** A first core with the
   new long-NMOS cell and the mux on taps 7..12 (core bench, tt, schematic): tap 8 5.454 ns, tap 9 6.044 ns, so the
   trim lands on tap 8 at tt, and on tap 7 at ss (1.14 V: tap 7 5.829 ns, tap 8 6.520 ns). Cause: the path around
   the line (lvl_dn, tap buffer, tg, lvl_up) adds about 0.7 ns at tt and 1.0 ns at ss to the cells' 0.59-0.69 ns
   each, one more cell than the estimate from an ideal 1.0 V supply. With one tap of margin on each side the ss
   trim (tap 7) needs tap 6 in the mux. Fix: the mux covers taps 6..11 and the edge stops after the dummy, cell 12.
2. **The core bench's settling check failed at ss, 85 C.** With the line's start at 1 ns and 500 ns of settling,
   the last two edges before the scan differed by 1.5 ps (core bench, ss, 85 C, first long-NMOS core). Cause: the
   regulator's lead-lag network leaves a 70-100 ns tail after the line's current steps from its idle value to about
   180 uA (VREG dipped to 0.924 V at 50 ns and was still 0.2 mV low at 500 ns). Fix: the bench settles 700 ns
   before it measures; the tail itself is the regulator's, and stays open with the regulator's entries below.
3. **The settling check read the simulator's scatter as drift (fs, -20 C).** With 700 ns of settling the check
   still failed by 1.3 ps (core bench, fs, -20 C, 6..11 mux), while VREG had settled to 1.000007 V: the single-edge
   delays scatter by about +-1 ps from the time-step control (gear, reltol 1e-4, 100 ps ceiling), so two edges
   can differ by 2 ps on a settled line. Fix: the check compares the mean delay of the last four edges before the
   scan with that of the four before (1 ps, unchanged); a test covers a settled scattered run and a drifting one.

#### Regulator

4. **Loop gain 49.8 dB at ss, -20 C, 1.14 V with the new line's current (budget 50 dB).** vreg bench at ss with
   the heavy load raised to 220 uA (the long-NMOS line's 175-185 uA with margin) and the 40u/0.13u pass device.
   Cause: at 220 uA and 140 mV across it the pass device leaves saturation. Fix: pass device 52u/0.13u: 50.3 dB,
   phase margin 60.8 deg (vreg bench, ss).
5. **VREG moves 0.52 mV over 1.14-1.26 V at ss, -20 C (budget 0.5 mV), heavy load.** vreg_line bench, ss: light
   load 0.16 mV, heavy 0.52 mV; with the pass at 40u 0.45 mV (but 49.8 dB of loop gain), at 64u 0.55 mV (51.1
   dB). The heavy-load move is not set by the pass device's saturation (a wider pass gains loop gain and loses line
   regulation): its VREG against VDD bends at the low end (0.24 mV of the 0.52 in the first 30 mV), which points
   at the gain stage's systematic offset, whose bias current follows VDD through RB (about 20% over the range), as
   in the first cut's entry on line regulation. Open: a supply-independent bias (RB returned to VREG with a start-up
   leak from VDD, or a constant-gm cell) is the next fix. Tried by hand (scratch, from the vreg_line deck at ss and
   ff): RB returned to VREG with a 0.15u/20u PMOS start-up leak from VDD did not start at one supply level at ss
   and moved VREG 2.2 mV at ff; not kept. At ff, 85 C the move is 1.29 mV heavy, 0.82 mV light (vreg_line, ff);
   at tt 0.65 mV heavy, 0.27 mV light (vreg_line, tt).
6. **VREG's answer to a 40 mV VDD step is 4.39 mV peak, 1.27 mV at 40 ns (budget 0.6 mV), tt.** vreg_step bench,
   tt, two cores at tap 8. Cause as in the first cut: above the loop's reach the pass gate follows VDD through CC,
   and the pass device's low intrinsic gain at 140-200 mV across it lets VREG follow part of the step; the wider
   pass (52u against 40u, for the new line's current) made it worse (first cut: 3.4 mV). Open.
7. **Start-up 0.299 us at tt (budget 0.3 us): no margin.** vreg_start bench, tt, tap 8. The other corners were not
   run in this cut.

#### Regulator, third cut (the ripple row)

8. **A code moved 3 LSB under the supply ripple (extracted core, tt).** The ripple bench (benches/ripple.py, hand
   run on 8c228f0 at tt, 29.4 C, M = 8, extracted core) gave the clean code 294; under the 40 mV square the
   decisions of weight 8, 4 and 2, each read on the cycle launched at a rising ripple edge, saw C - D move by -2.54,
   -2.53 and -2.53 LSB (about -49.5 ps), and the restarted conversions gave 294, 291 and 292: 3 LSB against the
   row's 2. The sensor bench had passed the row, since it put only the last decision (weight 1) on that cycle
   (Whole sensor 23). Cause: the regulator's answer to
   a supply step. The pass gate X reaches a VDD step only through RZ, so it lags VDD by RZ times X's capacitance to
   nets that do not follow VDD, and the pass device's output conductance adds its own current; both charge VREG
   before the loop answers. The drawn channel ran X's metal4 track beside XS and VBNC over the regulator's whole
   width: 54.3 fF from X to quiet nets on the extraction (21.4 to XS, 22.0 to VBNC, 7.7 to VSS) against about 13 fF
   in the schematic, four times the lag's charge. The vreg_ripple bench (schematic leaf, tt, on c7745f0's regulator)
   puts VREG, averaged over the 1-8 ns that an edge launched on the rising ripple edge spends in the line, 4.03 mV
   high (35 ps at 8.7 ps a mV). Fix: X's track between VDD and Z, every channel track cut to its own span and the
   pass gate's devices placed first, so X sees 5.8 fF of quiet nets (extracted); 231 fingers of NMOS gate
   capacitance (10u/4u, about 115 pF) under the cmim row beside COUT's 15 pF; the input pair at 6u/0.5u on a 27 uA
   tail for more gain at the gate above the lead-lag zero; RZ 60u; a 45 uA minimum load (RL 8u), which holds the
   idle line's phase margin against the larger capacitance. vreg_ripple after (schematic leaf): 1.09 mV at tt (the
   worst window, 10 ns after the rising edge), 0.91 (ff), 1.86 (ss), 2.02 (sf), 0.72 (fs); vreg bench: phase margin
   61.0 deg worst (sf, idle line), loop gain 53.9 dB at ss; vreg_line: 0.34 mV (ss), 0.57 (tt), 1.56 (ff, against
   1.29 before). The ripple bench on 19ea1c0 (in `make sensor` at
   tt, extracted core): codes 294, 293, 293 against 294 (1 LSB); C - D moved -0.44, -0.23, -0.59 LSB at the
   decisions of weight 8, 4 and 2 and at most 1.20 LSB over all 27 decisions.
9. **Four CC units slowed the start threefold.** A first cut of the fix with CC at 4 x 42u x 42u (10.6 pF, the zero
   near 0.6 MHz) and 363 fingers was stable on the schematic (61-72 deg) but took 0.81 us to settle at tt and over
   1.3 us at ss (scratch runs of the vreg leaf alone, heavy load): the gain stage slews Z through CC with its 27 uA.
   Fix: CC stays one 42u x 42u unit, and the 45 uA minimum load keeps the idle line's margin instead.
10. **What did not help (scratch runs of the vreg leaf alone, tt).** A capacitor from X straight to VDD: the charge
   that reaches X through RZ is RZ times its quiet capacitance times the step, whatever X's capacitance to VDD. A
   longer pass device (104u/0.26u): its output conductance fell from 0.33 to 0.19 mS, but its gate grew fourfold,
   so the lag and the gate's pole grew with it. More output capacitance alone (60 pF of cmim): the spike fell, but
   the plateau after it, set by the gain at the gate above the lead-lag zero, did not.
11. **The gate capacitor's 231 fingers stopped CI.** On 19ea1c0 MCAP was drawn as 21 columns of eleven 10u/4u
   fingers; Magic extracts each finger as a device, so the extracted core held 453 MOSFETs against 209 in the
   schematic, and the core bench's first run at each corner took over 17 minutes (about 5 before). core.toml's spec
   timed out at the bench's 30 minutes at tt, ss and ff (CI on 19ea1c0 failed; the same in a clean clone by hand),
   and every whole-sensor run paid for the 231 devices too. Fix: each column is one kit device of two 48u/4.6u
   fingers in the same footprint (9,274 um2 of gate against 9,240), so the extraction holds 42 of them; DRC 0, LVS
   matched, the vreg bench unchanged to 0.1 deg. 150 ns of the core bench's deck at tt now cost 199 s of analysis
   against 350 s with the 231 fingers and 172 s with none (scratch runs, same load). In CI on a62cd17 each of the
   bench's three runs still took 13-16 minutes (2,722 s of spec) and the whole of CI 7,444 s, against the machine's
   120 minutes; core.toml gives the bench 60 minutes, and the -20 and 85 C runs go side by side (cc3b0ab).

### Layout (first cut, layout/core.tcl)

Checked with `make layout-part` (since replaced by `make layout-check`) (signoff's KLayout deck and netgen on the drawn part, against spice/core.spice less
the regulator).

1. **Metal1 too close to the VSS rail (M1.e, 48 places).** The rail was drawn over the NMOS tap rings, which made the
   ring a wide line 0.185 um from the 1.3 um gate pads of the long NMOS. Fix: the rail runs 0.33 um below the rings
   and joins each ring by a 0.16 um strap.
2. **Unused gate pads under metal2's least area (M2.d, 96 places).** The generator puts a metal2 pad on both gate
   ends; on 0.13 um gates the unused one is 0.06 um2. Fix: the script grows each unused pad away from the device.
3. **The generator's 0.15u/4u keeper (lvl_up MNK) breaks M1.b.** Its gate pads run the gate's whole length and come
   0.16 um from the drain and source metal of the narrow device. Fix: `gate_to_diffcont 0.35` moves the diffusion
   contacts out; the gate is unchanged (L = 4 um, W = 0.15 um).
4. **The core is not whole: the regulator is not drawn.** Where it stands: everything but vreg (lvl_dn, 24 scells
   and a dummy scell at each end, 6 tg leaves, 12 kit inverters, lvl_up; 187 MOSFETs, 49 cmim) passes the kit's DRC
   deck with no error and matches its schematic in netgen (236 devices, 11 ports; `make layout-part`). vreg (21
   MOSFETs, two rhigh, one rppd, the 42u x 42u compensation cmim and the 100u x 100u output cmim) is not drawn, so
   signoff/core.toml keeps `layout = ""` and core_layout stays pending. Cause: time. Fix: draw vreg beside lvl_dn,
   its pass device next to the output cmim (m = 4 of 50u x 50u, entry 5), its input pair as two halves each in ABBA
   order, its resistors through layout/fix_res.py.
   Done since (entries 7-11): vreg is drawn left of lvl_dn, and the whole core passes the kit's deck with no error and
   matches spice/core.spice (275 devices, 113 nets; `make layout-check`, signoff/core.toml).
5. **The regulator's parts, tried alone (scratch cell rtest: rhigh 0.5u x 60u and 24u, rppd 0.5u x 40u, cmim 42u and
   100u, Magic's generators, checked with signoff on a scratch configuration).** Magic's cap_cmim generator clamps
   a cmim to 30u x 30u; calling sg13g2::cap_cmim_draw in a cell of its own draws 42u and 100u, which netgen matches.
   The kit's deck then refuses the 100u x 100u output cmim (MIM.g: at most 5625 um2 a device), so XCOUT has to
   become m = 4 of 50u x 50u (same area; 0.5% more fringe) in cells/vreg.sch before it can be drawn. The resistors
   match in netgen once layout/fix_res.py adds EXTBlock (and nSD on rhigh) over the body and heads; their end pads
   need growing to metal2's least area (M2.d).
   Done: XCOUT is m = 4 of 50u x 50u; vreg bench at tt, before and after: phase margin 60.836 and 60.819 deg, loop
   gain 58.528 and 58.528 dB, crossover 35.708 and 35.681 MHz.
6. **Row dummies left a PMOS in LVS (94 against 93).** The first dummy cells had their gates on VSS: the NMOS were
   shorted and dropped, the PMOS (drain and source on VREG, gate on VSS) were not. Fix: each dummy device's gate goes
   to its own tap ring (NMOS on VSS, PMOS on VREG), so every dummy device and load is shorted and dropped.
7. **Ring ties notched the regulator's tap rings (M1.b, 17 places).** The ring's edge was taken from Magic's cell box,
   which runs 0.28 um beyond the GDS's pSD, so each metal1 tab stopped 0.12 um short of the 0.16 um ring's inner
   edge. Fix: ring edges at the box less 0.38 um (NMOS, PMOS and resistors alike), the tab flush with the inner edge.
8. **MBNC (0.3u/6u): contact strips under metal1's least area (M1.d).** The generator's strips are 0.3 x 0.21 um
   (0.09 um2 needed), boxed in by the gate pads. Leaving out the bottom gate contact (botc 0) brought pSD 0.22 um from
   the gate (pSD.j). Fix: `gate_to_diffcont 0.35` moves the strips out, and they are grown to 0.4 x 0.6 um.
9. **MEN (0.5u/0.13u): metal2 strips grown to their full height put the gate pads 0.118 um off their corners (M2.b,
   8 places).** Fix: `gate_to_diffcont 0.35` on MEN, and grown strips kept within 0.165 um of the strip's centre.
10. **LVS refused the schematic: ideal elements.** spice/core.spice held the wire-load estimates (kit cparasitic on
   P6..P11 and MUXO), which cannot be drawn. Fix: the estimates are gone from spice/core.spice; core.toml simulates
   the extraction, which puts 5.1-5.2 fF on each muxed tap (estimate 3 fF) and 21.3 fF on MUXO (estimate 12 fF).
   The whole sensor's schematic runs (sertel.toml) now see the core with no wire load on those nets.
11. **The core bench failed on the extracted core (unknown subckt tg).** COUT's load is built of tg leaves, whose
   subcircuit came in through the schematic core's includes; the extraction is flat. Fix: benches/core.py includes
   build/xschem/tg.spice when the netlist does not bring it.

## D path after the taps and C path (tapmux, pi, cpath)

Each entry: what failed, its cause, the fix. Figures are schematic simulations (ngspice, IHP SG13G2 models).

### `make paths`, `make pi` and `make dither` could not run

The three benches had no entries in signoff/sertel.toml, so `signoff sim ... paths` stopped with "there is no bench
paths" and R4 and R13 had no runnable bench. Fix: entries for paths, pi and dither (no row uses them). The paths
deck now runs on the sensor's own blocks with no stand-in cell (the old one fed the C path from a second clock chain
and a bench dcell that the sensor does not have). Result at tt, schematic, hand runs (build/signoff/paths.h.*):
offset at code 0 of 0.87, 0.77 and 0.87 LSB at -20, 30 and 85 C, 2.5 ps inside the 1 LSB budget; about 10-11 ps of
it is rcell, whose output drives the core's lvl_dn, against XL0, whose TAP0 drives the tapmux switch and the
flops' inverters. Open: that load difference (a matched load on TAP0 or a lighter lvl_dn input).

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
- Fix: the shaper's bias devices now take the cell's starving lengths (MNB on VCTRL at 3u, MPB on VPB at 0.5u) and
  are sized at the new lock point (MNB 3.8u/3u for a 1.9 ns falling ramp, see the next entry; MPB 8u/0.5u); the pi
  bench prints the ramp (ramp_ns), so a later change of the cell shows there first.

### Interpolator bowed (INL 0.39 LSB) after the input fix
- Seen: pi bench at tt behind the locked DLL (tap 621 ps; enables 1.5u, 300 fF summing node, ramp 1.44 ns): INL
  0.39 LSB, a bow with the first steps 18 ps and the last 20 ps (DNL 0.09).
- Cause: two terms of opposite sign. Until the late ramp arrives, the units enabled on it still pull the summing
  node down through their NMOS branches (a contention that grows with k(32 - k): mid codes late), and the unit
  currents fall as the summing node rises (early codes' steps short). Longer enables favour the second, shorter
  ones the first: 1.5u gave -0.38 LSB, 1.2u +0.47 LSB (scratch sweep at 8-code steps, stand-in bias at the new
  cell's lock point, tt).
- Fix: enables of 1.25u, the summing capacitor 3.0u x 3.0u (432 fF, which also shrinks the remaining S-shaped
  term) and a slower shaper ramp (1.9 ns): 0.19 LSB in the scratch sweep at 4-code steps (0.32 with 2.5u x 2.5u,
  0.25 with 2.1 ns ramps and 1.15u enables). The pi bench's figure is the one that counts.

### Interpolator's mismatch: which devices, and the sizes that bent the code
Figures from benches/pi_quick.py (the interpolator behind ideal taps, one fixed-seed draw, tt, schematic); each
draw's 33 step delays less the same netlist's typical run are fitted by least squares to one error a segment plus a
smooth bow (residual 0.005-0.017 LSB), so a draw gives each segment's error.
- Seen: at 895c05a (0.15u/0.13u inputs) one draw (seed 1): INL 0.48, DNL 0.66 LSB; fitted errors of
  0.2-0.7 LSB on the weight-4 segments, 0.07-0.12 on the weight-1 ones and 0.25 on the weight-2 one.
- Cause: the input PMOS. D's rising edge is the ramps' fall, which the input PMOS switch; their threshold spread
  (2.2 mV/sqrt(WL) in the kit, 16 mV at minimum size) against a ramp of about 0.5 mV/ps moves each unit's start by
  tens of ps. A wide input NMOS (0.6u/0.25u, minimum PMOS) left the fitted errors as they were (0.50, -0.24, -0.61
  on the same draw): the NMOS switch only the other edge.
- Failed sizes (quick bench, tt, typical unless a seed is named):
  - both inputs 0.3u/0.5u (shapers 16u/7.6u): INL 2.33 LSB, a bow with the first steps 0.26 LSB long and the last
    0.29 short, though the small segments' errors fell to 0.02;
  - input NMOS 0.6u/0.25u alone: INL 2.01 LSB, the same bow; both inputs 0.6u/0.25u: 2.51;
  - long input PMOS, 0.3u/0.5u and 1.0u/0.5u: INL 2.36 and 2.00 LSB, bowed, with a four-step pattern at the
    small segments' changes; the longer enables (1.4u) that should bend the other way moved it by 0.08 LSB;
  - minimum-length wide input PMOS, 1.2u/0.13u: INL 2.42 LSB the other way (mid codes early);
  - enables 2.5u long (1.2u and 0.6u wide) against the bow: a pattern at every fourth step of 2-3 LSB and 230 uW;
  - a slower ramp (MNB 7u, 2.7 ns) with 1.0u/0.22u inputs: INL 1.20 LSB (mid codes early).
  The input PMOS length turns the bow from early (0.13u) to late (0.25u, INL 0.46); the input NMOS must stay small.
- Fix: input PMOS 1.0u/0.22u (11x the area), input NMOS minimum, shapers' bias 20u (MPB) and 9.5u (MNB) for a
  1.9 ns falling ramp into the heavier inputs: quick bench typical INL 0.365, DNL 0.110 LSB (an S, -0.33 to +0.37);
  seed 2 INL 0.43, DNL 0.18 LSB, fitted weight-4 errors within 0.2 LSB and the small segments' within 0.06.
  The S that is left misses the 0.25 LSB INL by itself.
- pi bench behind the locked DLL (tt, schematic, e1a25b7's interpolator; `make pi-mismatch`, `make pi`): DNL 0.146,
  0.152, 0.270 LSB on the three fixed-seed draws (0.724, 0.726, 1.208 at 511d01a), INL 0.544, 0.555,
  0.537 LSB, monotonic in each; nominal INL 0.398, DNL 0.104 LSB, monotonic, span 611.9 ps against a tap
  spacing of 623.4 ps, falling ramp 1.96 ns, pi 134.0 uW. INL misses: a bow, -0.54 LSB at k = 7 and +0.2 late,
  and the bench's mux skew (OD's ramp against EV's) moves from -66 to +25 ps over the code (-59 to +30 on draw 2).
  Cause: the kick of "Interpolator steps bent by the shapers' load", back with 1.0u inputs: an enabled unit's node
  between input and enable jumps from the summing node's low level to VDD when its ramp falls and kicks charge
  into the ramp through the wide input's gate-drain capacitance, so each ramp is later the more units are enabled
  on it (quick bench, typical: OD - EV from 580 to 671 ps over the code, against 619 to 631 ps at 0.15u). The
  rising ramps are 1.10 and 1.14 ns (D's other edge), under the 1.25 ns of R6, as at 0.15u (MPB 8u, about 1.1 ns);
  pi 134.0 and 133.7 uW against 120 (128.0 at 511d01a). Open: a unit whose ramps see the same load enabled or
  not (for example the PMOS enable at VDD and the input next to the summing node, so that an input's drain is the
  summing node in both states), then the S; not tried.

### The quick bench changed the selects on the summing node's falling edge
- Seen: benches/pi_quick.py moved the selects 1 ns after TAP0 fell, while the summing node was falling; the pi
  bench moves them 3.3 ns after TAP0 rises, with the node high and settled. The same design (0.15u/0.13u inputs)
  read INL 0.314 LSB on the first and 0.236 on the second; longer enables read a 2-3 LSB pattern on one only.
  It also ran without the kit's OSDI models (its .spiceinit was never written).
- Fix: the quick bench changes the selects as the pi bench does and writes its own .spiceinit (one thread, the
  kit's OSDI models).

### The paths bench's operating point lost at -20 C after the cell change
- Seen: with the PMOS-8u sensing cell, `make alpha-json`'s paths runs at tt, -20 C ended at their first search run:
  gmin and source stepping failed, then "timestep too small" at the first point (VCTRL held at 0.7 V by .ic; with
  start guesses for VREG and VPB, at 0.54 V). 30 and 85 C ran.
- Cause: the whole deck's operating point with the regulator's loop free; not narrowed further. Start guesses and
  1 TOhm shunts helped at some VCTRL values and not at others (operating-point runs of the deck, hand runs).
- Fix: VREG held at its 1.0 V target by .ic for the operating point as well (benches/paths.sp): converges from
  VCTRL 0.42 to 0.9 V; the three points then ran (build/alpha/sim.paths).

## Whole sensor (integration, benches, simulation cost)

1. **No code at tt in 2.75 us (the first landing's `make sensor`): the DLL's FINE regime never satisfies the lock
   rule.** The controller raises LOCKED on 4 alternations of BBPD within 16 cycles in FINE (R1); the transistor
   DLL's FINE loop swings with runs of one BBPD value of 7-17 cycles (dll bench, schematic: ss -20 C, ff -20 C,
   ss 85 C; the same seen by the controller's edge-model study at tt), so LOCKED never rises and no search
   starts: LOCK_FAIL would follow 512 cycles after DLL_RST. The first landing's run wrote no waveform, so where it
   stood was unknown. Fix so far: each whole-sensor run writes its waveform every 250 ns and, when no code comes,
   says how often the DLL was reset, when FINE and LOCKED rose and where the flags and VCTRL ended
   (benches/sertel_run.py); the controller's bench has limit-cycle cases (runs of 1-4 lock, 6 or more never do).
   The first landing's own rdll (the later uncommitted version, in a whole-sensor trim run at tt to 1.0 us, VCTRL
   and BBPD sampled each cycle) shows where the lag is not: VCTRL reverses its slope within one cycle of every BBPD
   flip (FINE steps of 47-50 uV a cycle, one 88 uV step at the flip), yet BBPD holds each value for 10 cycles, so
   VCTRL travels about 490 uV (about 35 ps of line delay at about 75 ps/mV) between flips: the pump answers at once,
   and the lag lies between VCTRL and the delay that bbpd_r reads. Open: the FINE loop's lag (the rule is the
   architecture's and stays).
2. **A whole-sensor run costs two to three times what the plan counted.** The plan's 33-41 min a simulated us was
   taken on the first 100 ns, before the sensing line and the DLL's pump run. A run of the whole sensor at tt
   (the first landing's blocks with the later rdll and paths, one thread, the machine loaded with six to eight
   other simulations) took 21 min of CPU for 0-250 ns and 33 min for 250-500 ns: about 27 time points a ns while
   only the clock and the stalled DLL move, about 125 once EN is up (every block switching somewhere in each
   cycle), at 3.4 Newton iterations a point and 1,262 MOSFET instances. That is 84-132 min a simulated us, so a run
   to its first code (1.2-1.4 us) takes two to three hours, beyond CI's 120 minutes for everything. Fix: none yet
   that keeps the edges' accuracy (looser time-step control moves edges by 5-40 ps, signoff notes); the whole-sensor
   rows stand on signoff/pending with this reason, and `make sensor` runs the bench without the CI limit.

3. **Clocking bbpd_r's latch pair from CK1 (one inverter after TAP0) made the lock worse.** Tried to move the
   decision from D = T + 25 ps to T: dll bench hand runs, tt -20 C: no LOCKED, last cycle 37.4 ps from T; ss 85 C:
   no LOCKED, last cycle 10.1 ps. Reverted to the latch pair on its own clock inverter (LOCKED at tt -20 C after 67
   cycles, 32.7 ps). Open: the decision offset.
4. **The first whole-sensor codes (tt, `make sensor`, build/signoff/sensor.tt, schematic) read 85 C as 89.3 C.**
   Trim at 30 C: LOCKED at 0.860 us, the bounded search tried taps 8, 10, 9, 8 and kept 8, N_C = 278 at 1.340 us;
   measure runs with M_IN = 8 loaded (M read back): 241 at -20 C (1.140 us), 323 at 85 C (1.190 us). With alpha
   0.83939 these read -17.43 C and 89.33 C: +2.57 and +4.33 C, over function_tt's 4 C at 85 C. The codes' own
   exponents are 0.79 (-20 to 30 C) and 0.90 (30 to 85 C). Cause not yet separated: alpha is fitted on the core's
   delay from its own input, not on codes at the trimmed tap (R13 asks for codes), and the DLL's taps are spaced up
   to 17-26 ps off T/16 (dll bench), which bends the code against the delay. Open: alpha fitted on codes by a
   committed generator from the sensor's runs, and the tap spacing.
5. **The sensing law bends: one alpha leaves about 2 C at each end, and the error table has no line for it.**
   The core bench at tt (schematic, PMOS 4u) gave 4.7107, 5.4519 and 6.3042 ns at -20, 30 and 85 C at tap 8: a
   log-log slope of 0.81 from -20 to 30 C and 0.87 from 30 to 85 C. The formula T = T_C (N/N_C)^(1/alpha) holds
   N_C at 30 C, so with one alpha both ends read warm: 2.24 C at 85 C with the least-squares alpha, 1.99 C at best.
   Cause, from an 8-cell chain on an ideal 1.0 V (hand runs, tt, schematic): the long NMOS's falling edge alone
   bends up (slope 0.94 then 1.13), the PMOS's rising edge bends down (0.75 then 0.59), and at 4u the NMOS's bend
   won (cell slopes 0.858 then 0.911). Weaker PMOS (2u, 1.5u, 1u) bent more and lowered alpha; 12u and 16u bent
   less but lowered alpha; the cmim's place and size moved little (the NMOS gate is most of the load); NMOS L =
   2.0u bent least (0.020) but gave 0.79-0.83 ns cells, beyond the mux's taps. Fix: PMOS 8u (cell slopes 0.858 then
   0.886 at tt; the bend is smaller at all five corners: 0.028-0.044 against 0.040-0.071), and alpha fitted on
   codes anchored at the trim point (model/fit_alpha.py), which balances the two ends instead of fitting a line
   that misses 30 C.

6. **The 30 C code sits below the benches' prediction in both whole-sensor runs.** Second `make sensor` at tt
   (build/signoff/sensor.tt2, schematic, PMOS-8u cell, alpha 0.82435, the FINE pump before its dummy switches):
   N_C = 282, 245 at -20 C, 326 at 85 C: 3.30 C at 85 C, within function_tt. With their residuals the codes are
   282.86, 245.25 and 326.22 against 283.54, 245.57 and 326.42 from the core and paths benches (model/alpha.json):
   the 30 C code is 0.7 LSB low (1.0 LSB in the first run), the ends within 0.4. Reading the runs' D and C edges at
   each trial of the last conversion, the reference is linear within about 10 ps in the measure runs, but in the
   trim runs taps 8 and 9 sit about 20 ps late against taps 10 and 12. Cause: the DLL's tap spacing (the dll
   bench's largest spacing error is 17-26 ps); N_C carries it into both ends' temperatures. Open: the tap spacing
   at lock (the taps' loads), then a whole-sensor run with the present pump.
7. **A deck whose controller library did not load ran on without the controller.** A copy of the cost map's deck
   moved to another folder kept its relative path to build/cosim/sertel_cosim.so; ngspice printed "d_cosim failed
   to load simulation binary" and simulated the blocks with no DLL_RST and no selects (34 time points a ns, the DLL
   stalled). Nothing in the benches' log checks caught the message. Fix: one list of the simulator's failure
   messages in benches/sertel_meas.py (`check_log`), used by the sensor and cost-map benches, now with "failed to
   load" and "Cannot open"; a test feeds it d_cosim's message.
8. **No time-step setting cuts the rejected points.** Over the cost map's window (120-220 ns, the DLL alone with its
   controller, tt, hand runs of the cost map's deck on a work tree of 4c1354d) about 31% of the time points are
   rejected. A maximum step of 10, 20 or 40 ps left the CPU time within 5% (176 s today's settings, 169, 166 and
   172 s), and `itl4=30` gave the same accepted and rejected points to the last one: the rejections come from the
   truncation-error control on the DLL's edges, not from Newton's iteration limit. Today's settings stay, and a
   run's cost is cut by its device count and its length.
9. **ngspice's "Transient analysis time" is wall-clock time, not CPU.** Two copies of one deck pinned to one core
   (hand run) each printed 67.6 s of analysis time for 25.8 s of user and 8.0 s of system CPU. The sensor bench's
   "CPU minutes" and the cost map's "CPU s a ns" had been read from it, so on a loaded machine they counted other
   jobs' time. Fix: the sensor bench and the cost map take each ngspice process's CPU from the kernel (`os.wait4`,
   benches/sertel_run.py `wait_cpu`, tested with a busy and an idle child) and print ngspice's figure as wall time.
10. **The segmented interpolator misses its matching budget.** Ten segments of pi_unit's devices with kit m (seven
    of weight 4, two of 1, one of 2; pi bench at tt behind the locked DLL, schematic, commit 511d01a): nominal INL
    0.306 LSB, DNL 0.158 LSB, monotonic; three fixed-seed mismatch draws (`make pi-mismatch`): DNL 0.724, 0.726,
    1.208 LSB and INL 0.837, 0.636, 1.256 LSB against 0.25, the errors repeating every four steps at the weight-4
    segments' carries. Cause: about 0.15 LSB (σ) of error per unit of weight, from the minimum-size input devices'
    threshold spread against ramps of about 0.5 V/ns; a carry sums seven units' errors. A longer input (0.5u) on one
    draw broke the interpolator (INL 5.95 LSB, scratch run), so the unit needs sizing as a whole. Partly fixed
    (see "Interpolator's mismatch" under the D path): input PMOS 1.0u/0.22u, DNL 0.146, 0.152, 0.270 LSB and INL
    0.544, 0.555, 0.537 LSB on the three draws (pi bench, tt, schematic, e1a25b7's interpolator). Open: INL, from the ramps' kick.
11. **Lock above 60 cycles at five corner points.** dll bench from EN on 511d01a (hand runs, schematic): 61 (tt
    85 C), 68 (ss 85 C), 72 (ff 85 C), 63 (sf -20 C), 64 (fs 85 C) cycles after DLL_RST. A wider FAST diode (1.8u
    against 1.3u, scratch runs) gave 44-56 cycles at seven points but 79 at fs 85 C: the early detector's threshold
    lies at or past T at the fast-NMOS corners, so COARSE takes one step past T and FINE walks back 45-100 ps at 2-3.5
    ps a cycle; which corner lands there follows where COARSE's steps fall. Not copied into the design. Open: a
    detector threshold a fixed amount below bbpd_r's decision point at every corner, and pump steps that spread less.
12. **A looser truncation tolerance moves the edges by more than 1 ps.** With the controller's d_cosim in the deck
    ngspice runs at trtol 1 ("Reducing trtol to 1 for xspice 'A' devices"). The cost map's whole-sensor deck (tt,
    window 120-220 ns, hand runs on 156711e with `set xtrtol=N`, four at once, schematic) gave 132.3, 103.3, 89.2 and
    64.3 accepted points a ns at trtol 1, 2, 3 and 7 (3.96, 3.01, 2.67 and 1.89 s a ns of wall time; 578, 458, 410
    and 298 s of CPU for the whole copy), 32-33% rejected at each. Against trtol 1, TAP16's edges moved by up to
    3.1, 5.7 and 12.9 ps, the interval from TAP8 to TAP16 by up to 1.5, 3.1 and 7.3 ps, and D's edges by up to 0.4,
    0.9 and 2.2 ps. None holds the 1 ps that a time-step setting may move an edge, so the sensor's runs keep trtol
    1; a run's cost is cut by its length and its device count.
13. **The block benches ran at the default truncation tolerance, the whole sensor at 1.** Without XSPICE devices
    ngspice keeps trtol 7, so the dll bench locked at other cycles than the sensor's DLL does. The dll bench at tt
    on 156711e (hand runs, schematic) at trtol 1 against 7: 85 C locked after 76 cycles (61) with 5.6 ps (8.5),
    FINE's step 3.2 ps, 1,109 s of wall time and 101k accepted points; -20 C after 51 cycles (53) with 4.5 ps, 888
    s. Fix: `trtol=1` in the [spice] options of sertel.toml, core.toml and the alpha configuration, so every bench
    integrates as the whole sensor does; a dll run now costs 15-18.5 minutes, so its cycles matter twice.
14. **The C path's eight off gates cost 16 instances for a load.** The mux leaf's off gates in cpath are a load
    on one node that only adds a flat offset. Fix: the kit devices of cells/tg with m=8 (2 instances), so the whole
    sensor holds 993 MOSFET instances (`make devices` on the commit that made it).
15. **The ripple bench's first run measured its own start, not the ripple.** benches/ripple_phase.sp (tt 30 C, C and
    D paths open loop on one rail, `make ripple-phase` on the bench's working copy before e1a25b7, schematic) took its
    operating point at the square's low level (the pulse's first value, 1.18 V), so the DLL filter stored VCTRL
    against 1.18 V and the line ran 90 ps fast at TAP8 on average: C-D shifted +60 to +112 ps at every phase. Fix: a
    series source holds the square at 0 until 1 ns before its first rising edge (as the whole-sensor bench's alter
    does); the rerun gives -27.7 to +23.1 ps. Also: rdll_vstep's vlock 0.532 V is stale on the present DLL (587 ps a
    tap at tt 30 C); 0.524 V gives 624 ps (two 26 ns runs at 0.515 and 0.525 V).
16. **R9's ripple budgets are missed block by block; the row holds at the worst phase with 0.58 LSB left.**
    `make ripple-phase` (tt 30 C, schematic, open loop): worst C-D shift -27.7 ps (-1.42 LSB) at 0 ns after the
    rising ripple edge; the core's part (VREG's answer through the line) is -43 to +41 ps (budget 5 ps), TAP8's
    move -20 to +24 ps for the +-20 mV square (rdll budget 15 ps for 40 mV at tap 10), the gates' (clkin, rcell,
    cpath against tapmux and pi) -7.0 to +7.7 ps (budget 5 ps; mostly rcell, which moves 12 ps and has no moving
    partner before TAP8). The parts cancel in part (line slower, core faster, on a high supply). Open: the
    regulator's step answer (4.39 mV against 0.6 mV), the filter split, and the closed DLL loop (not in the bench).
17. **A PSP library compiled here is no faster than the kit's.** A chain of 100 sg13g2_inv_1 (200 MOSFETs, 5 fF
    loads, 200 ns, tt, trtol 1) took 132.3 s with the kit's psp103.osdi and 132.6 s with psp103.va compiled by
    openvaf at its highest optimisation for a generic x86-64 target (hand runs, same edges to 1 fs). perf puts 62%
    of the time in the model's own eval function and 17% in pow, log and exp: about 4 us an evaluation is the
    model's, so the kit's library stays and a run's cost is cut only by its length and its device count.
18. **The regulator had not settled when the supply row's code restarted.** The sensor bench at ss and ff (clean
    clone of e1a25b7, hand runs, schematic) moves VDD to the other end of 1.14-1.26 V in 20 ns, waits 150 ns and
    restarts the conversion; it refuses the code when VREG moves more than 0.1 mV over that conversion. VREG still
    moved -0.71 mV (ss, -20 C), -1.07 mV (ss, 85 C), +0.29 mV (ff, -20 C) and +0.50 mV (ff, 85 C), so no supply
    code was taken. Cause: the regulator's slow tail after a 120 mV step (its step answer is 4.39 mV at tt against
    the 0.6 mV budget, R9). Open: the regulator's settling, or a longer wait that the run's length then pays for.
19. **One alpha leaves ss 5 C warm at 85 C.** The same runs read 90.05 C at 85 C at ss (M = 7, N_C = 305, code
    354; -18.70 C at -20 C), 85.94 C at ff and 88.72 C at tt with the committed alpha 0.82435. Single codes carry
    up to 0.76 LSB of residual, about 1 C, but the ss error is past that: the path's alpha at ss lies below tt's,
    as the core bench's spread (0.801-0.843) says, and the ends bend. Open: the error row is the model's, on
    averaged codes; the model will show whether alpha(M) (the trimmed tap carries the corner) is needed.
    On 93e9a9d (hand runs, extracted core, ss, M = 6, N_C = 283) 247 and 329 read +3.88 C and +5.77 C, so the
    error row fails at ss on transistors before averaging and mismatch (README, Results).
20. **The ripple phase printed 80 ns for 0.** At tt the trim run's ripple started on the launching clock edge, as
    asked, but the bench took the last ripple edge strictly before that edge and printed one ripple period. Fix:
    an edge that starts within 5 ps after the launching edge counts as phase 0 (benches/sertel_run.py, tested).
21. **A run's cost on e1a25b7.** At tt the trim run with its ripple code simulated 1.401 us in 93.8 CPU-min, the
    cold run 1.261 us in 90.2, the hot run 1.081 us in 64.8, with nine whole-sensor runs and two helpers' jobs on
    the 8 cores (the kernel's count, which contention inflates). About 0.6 CPU-min a clock cycle; lock and start
    take 60-70 cycles of a measure run's 108. Three levers measured before (Whole sensor 8, 12, 17) gave nothing,
    the fourth (R25's device count) 17% a simulated ns.
22. **The sensor bench stopped at its tap prediction once the core was drawn.** CI on a clean clone of fb6f9ba: the
    sensor bench exited at once at tt, ss and ff with KeyError 'leaf', since the core bench's deck had learnt to
    include the tg leaf for the flat extracted core and the sensor bench's prediction did not give it. Fix:
    `core.leaf_include` serves both benches, and a test gives the prediction a netlist with and without tg.
23. **The sensor bench passed the ripple row on a design that misses it.** The bench switched the ripple on after
    the first code and timed it so that only the next code's last decision (weight 1) read the cycle launched at a
    rising ripple edge; such a decision moves a code by 1 LSB at most, and the decisions of weight 2, 4 and 8 never
    met that cycle. The ripple_phase bench that chose the phase ran the DLL open loop on the schematic core. Fix: the
    ripple bench (benches/ripple.py, run by the sensor bench at tt and alone by `make ripple`): the square runs from
    power-up, and after LOCKED three LOAD restarts put the decisions of weight 8, 4 and 2 in turn on that cycle, at
    29.4 C, where the sensing edge lies just over 2 LSB above the trial of weight 4; it prints the largest code move
    and the largest C - D move at those decisions against a clean run at the same trial (row ripple_edge of
    signoff/sertel.toml). On 8c228f0 it gave 3 LSB and 2.54 LSB (Core, Regulator third cut, 8). Cost: the run of
    restarts 1.601 us simulated in 191.5 CPU-min, the clean run 0.861 us in 98.2, with up to nine simulations on the
    8 cores.
24. **CI failed on the landing of 5be944b after 7,031 s.** Its printed tail shows only the pending list, so the
    failing item is not known. On a clean clone here the same commit was green in 6,083 s; the ten dll runs (schematic) took
    1,635-2,232 s each against the bench's 45 minutes, the longest (fs, 85 C, 64 cycles to LOCKED) with the machine
    almost idle. The landing machine ran about 1.16 times slower (7,031 against 6,083 s), which puts that run at
    its cap: the likely cause. Fix: the dll bench's cap at 75 minutes, and core.toml beside sertel.toml at the
    lowest priority, so that its runs fill the cores that the second wave of dll runs leaves idle. `.ci/run` on a
    clean clone of 3b3a2de: green in 5,222 s, dll runs 2,046-2,593 s (slower beside the waiting runs or on a busier
    host; not separated), DRC 2,409 s and LVS 438 s while waiting for cores.
25. **The first code after EN was 10 LSB off at ss: the search started at LOCKED while VREG was still rising.**
    Whole sensor at ss, 1.14 V, -20 C, M = 6 loaded (extracted core): VREG_EN at 50 ns, VREG 0.90 V at 459 ns and
    within 1% only at 485 ns; LOCKED at 460 ns, 410 ns after VREG_EN, and the first decision read a sensing edge
    450 ps later than once VREG had settled. The first code was 256, the next 246; the residual at the first code
    -10.0 LSB (about 13.5 C). At tt the DLL had always locked after VREG settled, so no bench saw it: the vreg_start
    bench had no row and was not run at ss after the regulator's third cut, the core bench lets VREG settle
    500-700 ns, and CI cuts the sensor bench. Cause: nothing held the first decision (nor the trim's bisection)
    until VREG had settled; the design relied on the DLL locking later than the regulator's start, and the third
    cut's 115 pF of gate capacitance slowed that start to 0.42 us (1%) at ss. Fix: the controller runs no search
    before VREG_HOLD = 80 cycles after VREG_EN (rtl/README.md, "VREG's hold"), with LOCKED unchanged; row
    vreg_ready holds it against VREG's settling to 0.5 mV, clock-period mean (vreg_start, extracted core, tap 8):
    tt 361, ss 661, ff 241, sf 431, fs 251 ns after EN (ss 631 at 30 C, 621 at 85 C). Against the controller
    before the fix, which could search from LOCKED, 410 ns after VREG_EN in that run, the row's margin would be
    -251 ns at ss; with the hold it is 139 ns. Not chosen: a faster regulator start alone, since a DLL may lock
    far sooner (23 cycles after EN in the ctrl bench's early-lock case), and the ripple repair's capacitance sets
    the start. On 93e9a9d (hand runs of the sensor bench's runs to the first code, extracted core): at ss, -20 C,
    M = 6, LOCKED 570 ns after VREG_EN, the search from the hold's end at 870 ns, VREG's period mean 0.99966 V
    there; the first decision (trial 256) read C - D = -198 ps, and the first code 247 (residual +0.25 LSB) at
    1.080 us after EN. The ss trim chose M = 6 with N_C = 283 (+0.62 LSB); ff: M = 10, N_C = 298 (+0.52), 343 at
    85 C (+0.80). Every run locked before the hold's end, so each first code came 1.080 us (measure) or 1.170 us
    (trim) after EN.
