# Design failures met on the way

Each entry: what failed, its cause, the fix. Figures are from the runs named; "scratch" runs were hand-run decks at
tt, 1.20 V, 30 C on the schematic, not kept as benches.

## Simulation set-up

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
