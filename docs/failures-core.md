# Design failures met in the core (cause, fix)

Each entry: what failed, why, and what was changed. All figures are schematic simulations (ngspice 45, IHP SG13G2
sg13_lv devices, kit cap_cmim and poly resistors), at the corner named.

## Sensing cell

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

## Path around the line

3. **The selected cell drove the whole mux bus.** At tt, tap 5: CKC to T0 356 ps, the selected cell 1260 ps
   against 806 ps for the others, tap to mux bus 288 ps, mux bus to lvl_up's first stage 469 ps; 1.6 ns of the
   5.6 ns path had a much lower temperature coefficient, and the path's alpha fell from the cell's 0.68 to 0.51
   (resolution 2.1 C/LSB). Cause: a long-channel cell (0.4 um NMOS) charging 24 tg junctions and the bus wire
   through the on tg. Fix: each cell buffers its own tap with a small inverter (every tap sees the same load,
   selected or not), and lvl_dn is a single replica inverter.

## Regulator

4. **A plain NMOS-input stage had no headroom.** VREG settled at 0.945 V with 12 dB of loop gain (tt). Cause: the
   pass PMOS needs Vsg of 0.65-0.7 V at 100 uA (|Vth| about 0.6 V at short channel), so its gate sits near 0.5 V,
   below the input pair's common source (VREF = 1.0 V minus Vgs): the pair was in triode. Fix: a folded cascode;
   the fold nodes sit about 0.25 V below VDD, and the output can go down to 0.3 V.
5. **Neither pole alone could be dominant.** With a cascoded (high-resistance) gate node and a 15 pF output cap,
   the gate pole falls to kHz; making the gate dominant instead leaves the output pole below crossover when the
   line is idle. Fix: a lead-lag network from the gate to VDD (rppd in series with a cmim): high gain at DC, a
   resistive gate node above the zero, so the output capacitor is dominant at crossover, and the gate rides VDD
   steps through the capacitor. A 14 uA bleeder keeps the pass device's gm up when the line is idle.
6. **Cascode bias equal to the source bias.** The cascode-bias diode copied the fold sources' diode, leaving the
   sources 0.13 V; VREG moved 0.9 mV over 1.14-1.26 V at ff, 85 C. Fix: the cascode-bias diode at a quarter of the
   W/L (0.25 V for the sources); 0.6 mV at ff.
7. **Slow recovery and start.** When the clock started, VREG dipped 80 mV and took 130-200 ns a time constant to
   recover at ss, -20 C; start-up took 0.43 us (tt) and 0.69 us (ss). Cause: the lead-lag capacitor must follow
   the gate's move (about 0.1 V for the 10:1 load step, 0.7 V at start), slewed by the stage's 4.5 uA output
   current. Fix: the stage's current doubled (18 uA tail and fold sources) with the input pair in moderate
   inversion (same gm, twice the current), RZ and CC retuned; start 0.24 us (tt), 0.41 us (ss).
8. **Operating point lost at ss, -20 C.** The loop-gain and line benches failed to converge (NaN in gmin and
   source stepping) once the idle line's 24:1 mux hung on VREG, and a swept DC analysis failed part way.
   Cause: the mux bus floats whenever the tg gates are stepped down with the sources. Fix: the benches' idle line
   leaves out the mux (it adds only its well junctions to VREG), and the line bench solves one operating point per
   supply level.
