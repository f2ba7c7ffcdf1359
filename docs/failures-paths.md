# Design failures: D path after the taps (tapmux, pi) and C path (cpath)

Each entry: what failed, its cause, the fix. Figures are schematic simulations (ngspice, IHP SG13G2 models).

## Shaper stuck: EV and OD never rose, D stuck high after lock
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

## Phase detector decided 80-100 ps early, and drifted with temperature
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

## Interpolator steps bent by the shapers' load (INL)
- Seen: scratch sweep (stand-in bias, tt): the EV ramp's mid-point moved by 55 ps between k = 0 (all units on
  EV) and k = 32 (none), and OD's the other way, so the spacing of the two ramps changed with the code and the
  interpolator's INL reached 0.5-0.9 LSB.
- Cause: in an enabled unit the input PMOS's drain node (between it and the long enable) sits at the summing
  node's low level before the edge and jumps to VDD when the input falls, kicking charge through the input
  device's gate-drain capacitance into EV; in a disabled unit that node already sits at VDD. Each enabled unit
  so loads its ramp more than a disabled one, and the ramp's timing follows the number of enabled units.
