# SERTEL review table

Each finding of the SERTEL design review (R1-R11) and of the second review of the plan, the bench or test that
shows it handled, and its state: **shown** (the named run shows the fix working, figure quoted), **built** (the
fix is in the circuit or logic; the showing run is partial or missing), **open** (the fix is missing or the run
shows it short; the row, if any, is on signoff/pending). Figures are schematic simulations in ngspice 45 with the
kit's models unless said; "tt" is 1.20 V, 30 C.

| finding | fix in the design | shown by | state |
|---|---|---|---|
| R1 gear change through the controller overshoots; LOCKED too early | gear flops (bbpd_r, win, COARSE, FINE) are kit flops clocked by TAP0 in rdll (spice/rdll.spice); each gear's pump stops on the sample that ends it; LOCKED comes from the controller's lock detector (4 alternations of BBPD in FINE within 16 cycles, WIN = 1) | dll bench in the CI run on a clean clone: lock error 12 ps (tt, -20 C), 7 ps (tt, 85 C), 6 and 12 ps (ff), 10 ps (sf, -20 C), lock in 0.85-1.35 us from reset; ctrl bench: lock, restart and LOCK_FAIL cases, 0 failures | built; shown at tt, ff and sf -20 C; open at sf 85 C (38 ps), ss 85 C (75 ps) and ss -20 C (no operating point) |
| R2 constant-charge pump too slow at fast corners | FAST, COARSE and FINE currents in cells/cp.sch | dll bench at tt: FAST up to 485 ps a cycle, COARSE up to 66.8 ps, FINE 3.7 ps mean and 8 ps at most (above the 2-5 ps band) | built; FINE's largest step and the ff/fs runs at -20 C open |
| R3 false crossing at T/2 | win flop (TAP0 samples TAP12) qualifies the crossing; 4 blank cycles after DLL_RST; WIN = 0 drops LOCKED and restarts; LOCK_FAIL after 512 cycles; no CODE_VALID without LOCKED (rtl/sertel_ctrl.sv) | ctrl bench (restart, EN dropped mid-conversion, no DLL edges: `make rtl-bad`), 0 failures | built; the transistor run with ripple during acquisition is not made (open) |
| R4 C and D paths not the same gates | cpath repeats the D path after the tap: one tg on a nine-gate node, the VCTRL-biased shaper, the 32 units of the interpolator (frozen weights), obuf; both paths start in clkin's two equal stages. bbpd_m became a mutual-exclusion element of two kit NANDs, since a kit flop decided 80-100 ps early and drifted with temperature (docs/failures.md) | paths bench (benches/paths.sp); first cut, scratch: the replica's delay at code 0 equal to the D path's within 0.01 ps with a shared edge | built; the paths bench's offset is not yet recorded (open) |
| R5 alpha budget | long-channel sensing inverters (L = 0.6 um) for the largest alpha at 1.0 V with the least spread | `make alpha-corners` (core bench at five corners): alpha 0.48 (ss) to 0.64 (ff), spread ±14.4% against ±3% | open: the alpha(M) table is not built; the cell cannot reach both 340 ps and alpha 0.9 at 1.0 V in this kit |
| R6 interpolator INL | long-enable units (1.5 um) as current sources and 300 fF on the summing node (cells/pi_unit.sch); shapers biased from the DLL's mirror | pi bench (benches/pi.sp, 33 steps behind the locked DLL); first cut, scratch with a stand-in bias: 0.3 LSB at four-code steps | built; the pi bench behind the locked DLL is not yet recorded (open) |
| R7 noiseless codes average nothing | 2-bit dither: two NMOS gate loads on obuf's middle node, switched in by DTHB0/DTHB1 in the C path and parked off in the D path; the controller steps it every 4 codes at trim and in use | dither bench (benches/dither.sp); ctrl bench checks the dither sequence | built; the dither bench's steps are not yet recorded (open) |
| R8 DC supply budget | folded-cascode gain stage, PMOS pass 40u/0.13u, lead-lag compensation (cells/vreg.sch) | vreg_line: VREG moves 0.40 mV (tt), 0.27 (ss), 0.95 (ff), 0.63 (sf), 0.29 (fs) over 1.14-1.26 V; loop gain 56.4 dB at ss -20 C | open: ff and sf above 0.5 mV; the supply row waits for the whole sensor |
| R9 ripple budget | pass gate tied to VDD through the lead-lag network; DLL filter split between VSS and VDD | vreg_step at tt: 3.40 mV peak, 1.16 mV after 40 ns, against 0.6 mV; rdll_vstep (benches/rdll_vstep.sp) | open: the regulator's step response is five times the budget |
| R10 model follows the controller | the controller's rules are written down for it (rtl/README.md) | — | open: the model is not built |
| R11 rows' whole-sensor runs don't fit CI | transistor rows use single codes; runs stop at their first code | README, "Simulation speed": about 41 min per simulated us alone, about 90 loaded, against 1.5; 1,102 MOSFET instances | open: the whole-sensor benches are cut at their 12-minute limit in CI |

## Second review of the plan

| case | fix | shown by | state |
|---|---|---|---|
| 1. EN low erased the stored trim, so a sensor switched off between readings lost M and N_C | only RST_N clears M and NC; EN low resets the search, the lock and the sums; LOAD is taken with EN low or high; M_IN outside 1..24 is refused (rtl/README.md) | ctrl bench: EN off-on case after a LOAD and after a trim, 0 failures | shown |
