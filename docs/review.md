# SERTEL review table

Each finding of the SERTEL design review (R1-R25), of the second review of the plan and of the landings, the bench or test that
shows it handled, and its state: **shown** (the named run shows the fix working, figure quoted), **built** (the
fix is in the circuit, logic or bench; the showing run is partial or missing), **open** (the fix is missing or the
run shows it short; the row, if any, is on signoff/pending). Figures are schematic simulations in ngspice 45 with
the kit's models unless said; "tt" is 1.20 V, 30 C; ss is 1.14 V and ff 1.26 V. "Hand run" means a `signoff sim`
run made while designing, outside CI; "CI" means the clean-clone run that the README records.
Severity: **fatal** means the sensor gives no code or a wrong one, **major** that a row would be missed or judged on
the wrong circuit, **minor** that only the cost or the records suffer. doc/design_review.rst is generated from this
table by doc/review_rst.py (`make review`).

## Findings R1-R25

| finding | severity | fix in the design | shown by | state |
|---|---|---|---|---|
| R1 gear change through the controller overshoots; LOCKED too early | fatal | gear flops (win, early detector as kit flops; COARSE and FINE state in the light flop cells/dffr) clocked by TAP0 in rdll, bbpd_r a pair of kit latches on the same clock with TAP16 through two inv_2 (no hysteresis; decision within 2 ps of T); an early detector (TAP16 two gates late) ends COARSE; the FINE pump's dumps held at a copy of VCTRL and half-size dummy switches on BBN (cells/cp.sch); LOCKED comes from the controller's detector (4 alternations of BBPD in FINE within 16 cycles, WIN = 1) | dll bench (from EN, the controller's rule in its control section, ends 5 cycles after LOCKED), hand runs at five corners, -20 and 85 C (`make dll-corners` on 511d01a, schematic): LOCKED at all ten points after 46-72 cycles, lock error 4.0-14.9 ps; cp_kick at tt -20 C: -2.2 and -6.2 uV (`make dll-kick` on 511d01a); ctrl bench: limit cycles with runs of 1-4 lock within 11-14 cycles of FINE, runs of 6 or more never | shown at the ten points (schematic); the lock budget of 60 cycles is missed at tt 85 C (61), ss 85 C (68), ff 85 C (72), sf -20 C (63), fs 85 C (64) |
| R2 constant-charge pump too slow at fast corners | major | FAST (a diode on VCTRL of the cells' length), COARSE, FINE in cells/cp.sch; FAST stops at the edge whose sample reads win | dll bench, five corners at -20/85 C (`make dll-corners` on e1a25b7's circuits (before it was committed), with the interpolator's heavier shaper bias on VCTRL/VPB: lock 3.0-11.7 ps after 49-66 cycles, above 60 at tt 85, ss 85, sf 85, fs -20 and fs 85 C; FAST least 87.7-108 ps at the 85 C points, COARSE 22.4-32.4 at ss 85 C and 79.7-89.2 at ff -20 C, FINE 2.2-5.8 ps largest; on e1a25b7's rdll with 156711e's interpolator, schematic, trtol 1; FAST sink 1.6u): FAST least/largest 92/267 (sf 85 C) to 218/554 (ff -20 C) ps a cycle; COARSE 24-33 (ss 85 C) to 84-90 (ff -20 C) ps; FINE largest 1.8 (ss 85 C) to 6.0 (ff -20 C) ps; lock after 40-73 cycles | open: FAST's first steps below 150 ps at the five 85 C points (92-115 ps), COARSE outside 30-80 ps at ss 85 C and ff -20 C, FINE above 5 ps at ff -20 C (6.0) and below 2 at ss 85 C (1.8); lock above 60 cycles at tt -20, tt 85, fs -20 and fs 85 C, where COARSE ends 54-112 ps past T (early detector's margin, docs/failures.md, Reference DLL 25-26); the 511d01a figures before the wider sink: FAST's first steps below 150 ps at eight points, COARSE outside 30-80 ps at ss 85 C, sf 85 C and ff -20 C, FINE above 5 ps at six points; a wider FAST diode (1.8u) moved the lock to 44-56 cycles at seven points but to 79 at fs 85 C (scratch runs), since the early detector's threshold lies at or past T at the fast-NMOS corners |
| R3 false crossing at T/2 | fatal | win flop (now TAP0's falling edge samples TAP9 inverted: rising edges only, 0.89T-1.78T) qualifies the crossing; 4 blank cycles after DLL_RST; WIN = 0 drops LOCKED and restarts; LOCK_FAIL after 512 cycles; no CODE_VALID without LOCKED | ctrl bench (restart, EN dropped mid-conversion, no DLL edges: `make rtl-bad`), 0 failures | built; the transistor run with ripple during acquisition is not made (open) |
| R4 C and D paths not the same gates | major | cpath repeats the D path after the tap (mux leaf on a nine-gate node, VCTRL-biased shaper, 32 interpolator units with frozen weights, obuf); bbpd_m is a mutual-exclusion element of two kit NANDs | paths bench (benches/paths.sp) on the sensor's own blocks at code 0, tt, hand runs (`make paths` on 53515c4), schematic, PMOS-4u core: offset 16.6, 14.8, 16.7 ps (0.87, 0.77, 0.87 LSB) at -20, 30, 85 C; with the PMOS-8u core (`make alpha-json`'s paths runs on 38bb1af): 18.0, 15.6, 15.6 ps (0.92, 0.80, 0.80 LSB); of which about 10-11 ps is rcell (driving lvl_dn) against XL0 (driving TAP0's loads); bbpd_m's decision point is no longer swept (the shared clock keeps C and D a core delay apart) | shown at tt with the 32-unit interpolator; not run again with the segmented one (511d01a), whose pi_rep is the same devices at m = 32; ss and ff not run |
|  R5 alpha budget | major | long-NMOS sensing cell (R16) with the PMOS at 8u, where the NMOS's and PMOS's bends of the law cancel best; alpha one constant at tt, fitted on codes (core delay plus the C path's offset at code 0) and anchored at the trim point, committed in model/alpha.json by model/fit_alpha.py (`make alpha-json`) | `make alpha-corners` (core bench, five corners, hand runs on 38bb1af, PMOS 8u): path alpha (least squares) 0.801 (sf) to 0.843 (fs), spread ±2.52% against ±3%; `make alpha-json`: alpha 0.82435, the law's bend leaving 1.48 C at the ends at tt (1.99 C with PMOS 4u) | spread shown on the core's schematic; the bend is not in the architecture's error table (design failures, Whole sensor 5); the model's error row is not built ; in the whole sensor (e1a25b7, hand runs) the committed alpha reads 88.72 C at tt, 90.05 C at ss and 85.94 C at ff for 85 C (docs/failures.md, Whole sensor 19) |
| R6 interpolator INL | major | long-enable units as current sources, 432 fF on the summing node, shapers biased from the DLL's mirror; since R25 ten segments of those units' devices with kit m (seven of weight 4 above 1, 1 and 2); since e1a25b7 input PMOS of 1.0u/0.22u against the units' threshold spread, shaper bias 20u/9.5u for the heavier ramps, pi_rep following | pi bench (benches/pi.sp) behind the locked DLL of 156711e at tt, hand runs, schematic: on e1a25b7's interpolator (before it was committed) nominal (`make pi`) INL 0.398 LSB, DNL 0.104 LSB, monotonic, pi 134 uW; three fixed-seed mismatch draws (`make pi-mismatch`) INL 0.544, 0.555, 0.537 LSB, DNL 0.146, 0.152, 0.270 LSB, monotonic; on 511d01a with minimum inputs: nominal INL 0.306, DNL 0.158; draws INL 0.837, 0.636, 1.256, DNL 0.724, 0.726, 1.208 LSB | open: INL 0.40-0.56 LSB against 0.25 (a bow: each ramp arrives later the more units are enabled on it, docs/failures.md), DNL 0.270 on the third draw, pi 134 uW against 120; ss and ff not run |
| R7 noiseless codes average nothing | major | 2-bit dither: two NMOS gate loads on obuf's output, switched by DTHB0/DTHB1 through the C path's kit buffers; the controller steps it every 4 codes at trim and in use | dither bench (benches/dither.sp) behind the DLL of 38bb1af at tt, hand run (`make dither` on 38bb1af), schematic: steps 0.243, 0.488, 0.726 LSB against 1/4, 1/2, 3/4 (worst 0.024 LSB off), cpath 146.5 uW; ctrl bench checks the sequence | shown at tt; ss and ff not run |
| R8 DC supply budget | major | folded-cascode gain stage on a 27 uA tail, PMOS pass 52u/0.13u (cells/vreg.sch) | vreg_line hand runs on 19ea1c0, heavy/light line load, schematic: ss 0.34/0.11 mV, tt 0.57/0.24 mV, ff 1.56/0.68 mV; loop gain 53.9 dB at ss -20 C (vreg bench) | open: above 0.5 mV at ff and tt; the gain stage's bias follows VDD |
| R9 ripple budget | major | pass gate referenced to VDD through the compensation, its gate track drawn between VDD-following nets (5.8 fF to quiet nets, extracted), 115 pF of NMOS gate capacitance on VREG beside COUT; DLL filter split between VSS and VDD | vreg_ripple bench (schematic leaf, VREG under the 40 mV square averaged over an edge's flight): 1.09 mV at tt, 0.91 (ff), 1.86 (ss), 2.02 (sf), 0.72 (fs) on 19ea1c0, 4.03 mV at tt on c7745f0; ripple_phase bench (`make ripple-phase` on e1a25b7, tt 30 C, open loop, schematic): the core's part -43 to +41 ps, the DLL's TAP8 -20 to +24 ps, the other gates of C against D -7.0 to +7.7 ps | open: the block budgets of 0.6 mV are missed; the whole sensor's ripple row is R21's |
| R10 model follows the controller | major | the controller's rules are written for it (rtl/README.md, with the trim bracket [6, 11]) | — | open: the model is not built |
|  R11 rows' whole-sensor runs don't fit CI | major | single codes; runs stop at their first code; measure runs start with the trim's predicted tap | README, "Simulation speed": `make sensor` on 19ea1c0 (hand run, extracted core, 453 MOSFETs in it): at tt runs of 0.90-1.16 us in 132-176 min of wall time with 10-12 simulations on the 8 cores; on e1a25b7 (schematic) the measure runs 64.8 and 90.2 CPU-min; the extracted core now holds 264 MOSFETs | open (see R17): the sensor bench is cut at 10 minutes in CI |
|  R12 the trim wraps a period | fatal | the trim bisects only [M_LO, M_HI] = [6, 11], the taps that the core bench puts within T/2 of the reference at every corner (largest distance 2.61 ns, ss tap 11), first trial 8; M_IN outside it refused (rtl/sertel_ctrl.sv, one parameter pair; spice/ctrl.spice generated from it) | ctrl bench `+wrap` (0.92 ns cell: every trial within T/2, the trim fails safely with M = 0; with [1, 24] forced it lands on tap 16 and the bench fails, tests/test_ctrl_trim_wrap.py); core bench trimmed taps 7-10 over five corners; `make sensor` and the bench at ss and ff on a clean clone of e1a25b7 (hand runs, schematic): the whole sensor's trim kept M = 8 (tt), 7 (ss) and 10 (ff), the taps that the core alone predicted | shown at tt, ss and ff |
| R13 code zero is not the line's zero | major | rcell (spice/rcell.spice): the DLL's dcell on VCTRL/VPB ahead of the core, its OUT loaded as XL0's; alpha fitted on codes: the core bench's delay at the trimmed tap plus the paths bench's offset at code 0, at -20, 30 and 85 C (model/fit_alpha.py) | paths bench on the sensor's own blocks (clkin with its replica output, rdll, tapmux, pi, rcell, core at tap 8, cpath; no stand-in), tt, hand runs (`make alpha-json`'s paths runs on 38bb1af, PMOS-8u core, the earlier FINE pump): offset at code 0 18.0, 15.6, 15.6 ps (0.92, 0.80, 0.80 LSB) at -20, 30, 85 C | shown at tt with the 32-unit interpolator; not run again with the segmented one (511d01a), and model/alpha.json's offsets come from those runs; ss and ff not run |
| R14 DLL_RST does not reach minimum delay at ss | fatal | reset diode of the cells' length fed through a 1.2 kOhm rppd while RST is high (cells/cp.sch); the dll bench starts from a supply ramp and EN, with VCTRL parked at VSS while EN was low (R22), and measures the line as 16 tap spacings | dll bench hand runs (`make dll-corners` on 511d01a, schematic): reset delay 6.86 ns (ss -20 C), 7.61 ns (ss 85 C), 4.36/5.16 (ff), 5.37/6.12 (tt), 5.86/6.56 (sf), 4.94/5.75 (fs) at -20/85 C | shown: below 8 ns at ss at both temperatures, below T everywhere |
| R15 M_IN never loaded | fatal | the deck's LOAD is high 38-52 ns (taken at the 40 ns edge, the controller acting from the third edge after RST_N), EN at 60 ns; a measure run fails unless M reads M_IN at EN (benches/sertel_run.py) | ctrl bench, every seed: M = M_IN after 40 ns, M = 0 for the old 8.1-12 ns LOAD; tests/test_ctrl_cosim_r15.py through ngspice's d_cosim: M = 7 at 45 ns, 0 at 35 ns; `make sensor` at tt: both measure runs read M = 8 back at EN and converted (241 at -20 C, 323 at 85 C) | shown |
| R16 the sensing law too flat | major | two equal inverters, NMOS 2u/1.5u, PMOS 8u/0.13u (4u bent the law twice as much, design failures, Whole sensor 5), cmim 2u x 2u; tap buffer 2u/1u; mux on taps 6-11 only; lvl_up 2u/1u on VREG then 4u/2u on VDD; the edge stops after cell 12 (cells 13-24 hold still) | core bench hand runs (`make alpha-corners` on 38bb1af, PMOS 8u): 1.312 (tt), 1.244 (ss), 1.258 (ff), 1.351 (sf), 1.264 (fs) C/LSB; slopes 14.5-16.4 ps/C; core 255-358 uW; trimmed taps 7-10 | shown on the core's schematic (core_resolution met at tt, ss, ff); the core's 358 uW at ff is over the line's 300 uW column |
|  R17 a whole-sensor run costs an hour | major | `.options klu`; runs from EN to the first code; three runs at once; win at TAP9 and the early detector for a short COARSE; since R25 fewer devices and 3-cycle decisions | cost map (`make cost-map`, tt, schematic; README, "Simulation speed"): 4.18 CPU-s a simulated ns with 1,278 MOSFETs on 4c1354d, 3.46 with 1,007 on 511d01a (the machine busier); KLU 5% faster over 0-40 ns (earlier hand runs); lock 46-72 cycles after DLL_RST (dll bench, `make dll-corners` on 511d01a) | open: a measure run 65-90 CPU-min against 45 on e1a25b7 (R25), more on the extracted core; lock above 60 cycles at five points; no whole-sensor run fits CI |
| R18 selects at the clean supply | major | the interpolator makes each segment's W and WB from the bridge's W with two kit inverters on VDD (spice/pi.spice, 10 segments since R25); the dither lines through the C path's kit buffers; since R23 the tapmux and core selects too; no bridge on a complement or on an output that no block reads (spice/ctrl.spice, generated) | tests/test_ctrl_spice_ports.py, tests/test_ctrl_spice_gen.py | built; the ripple and power rows that show it need a whole-sensor run in CI (open) |
| R19 the DLL cell's matching and timing share a device | major | σ measured before the timing (dll_cell bench, 16 separate cells a draw); the starving NMOS 4u/3u, chain inverter and tap buffer resized | dll_cell hand runs at tt, VCTRL 0.55 V, the earlier cell: σ 2.11, 1.53, 1.71, 1.03% on four draws; shares: starving NMOS 1.08%, chain inverter 1.03%, tap buffer 1.50% (0.84% resized) | open: the resized cell is estimated at 1.3-1.4%, not measured; 0.4% would take about 25 times the area, so the error budget's tap-spacing share moves (the model is to show the cost) |
| R20 ngspice crashes at start on some decks | major | decks name their files by relative paths from their run folder (benches/sertel_run.py `rel`); a run that ends on a signal is reported as a crash of the simulator with its deck, never measured, never retried | tests/test_sertel_run.py: a process killed by SIGSEGV is reported with its signal and deck; a deck's includes are all relative | shown in the tests; the supply bench's crash case is gone with the supply bench |
|  R21 the ripple row taken at one phase | major | the ripple bench (benches/ripple.py, in `make sensor` at tt and `make ripple`): the square from power-up, and three LOAD restarts that put the decisions of weight 8, 4 and 2 each on the cycle launched at a rising ripple edge, at 29.4 C, against a clean run; it also prints the largest C - D move over all 27 decisions and its phase | `make sensor` on 19ea1c0 (hand run, extracted core): codes 294, 293, 293 against 294, C - D moves -0.44, -0.23, -0.59 LSB, at most 1.20 LSB over all 27 decisions; on 8c228f0 (`make ripple`) 294, 291, 292 and -2.54 LSB; tests/test_ripple.py (known answers, worst in either order, a read off the rising edge, a missing restart and a short run fail) | shown at tt on 19ea1c0 (1 LSB against 2); not in CI |
| R22 EN low does not switch the sensor off | major | clkin's input gate is a kit nand2 on CLK and VREG_EN, so both stages stop alike (spice/clkin.spice); with VREG_EN low rdll clears its start count, flags and gear, parks VCTRL and VPB at VSS and cuts the pump's bias header (cells/cp.sch, spice/rdll.spice), so nothing in rdll has a DC path; the controller keeps DLL_RST low and the selects at rest while EN is low | dll_off deck (benches/dll_off.sp, `make dll-off`: rdll with its loads and clkin, the clock running at clkin's input, EN low, average over 0.4-0.5 us, on 511d01a, schematic): 26.1 nA (rdll) and -13.0 nA (clkin, clock coupling), 15.8 nW, at tt 30 C; 120 nA and 6.8 nA, 152 nW, at tt 85 C; `make sensor` at tt on 511d01a (schematic): VCTRL at 27-31 mV before EN, the reset then sets it to 0.66-0.68 V | shown for rdll and clkin; the whole sensor's current with EN low is not taken |
| R23 selects at a fixed level when the supply moves | major | every select that gates a signal path enters through two kit inverters on VDD in its own block: tapmux (SE0-8, SO0-7), the core's mux (MS6-11), the interpolator (W0-9, as R18); the controller's bridges carry only true selects (spice/ctrl.spice, generated) | tests/test_ctrl_spice_ports.py (the bridged list), tests/test_core_measure.py (the core takes no complements); core bench at tt with the select gates (core.toml's core bench at tt on 511d01a, schematic): delays 4.7787, 5.5226, 6.3598 ns at -20, 30, 85 C against 4.7782, 5.5223, 6.3598 before, 1.313 C/LSB | built; the supply and ripple rows that show it need whole-sensor runs at ss, ff and tt |
|  R24 long supply runs and a missed tap prediction | minor | a supply run takes its first code, moves the supply (20 ns), waits 150 ns and pulses LOAD with the same M_IN, which restarts the conversion at the new supply: two codes, none wasted; the run fails unless VREG moved less than 0.1 mV between the restart and that code; the measure runs start at both candidate taps where the core's delay at the predicted tap or the next lies within 2 LSB of the trim's threshold, the C path's offset at code 0 included (benches/sensor.py, benches/sertel_run.py) | tests/test_sertel_run.py (the restart's LOAD pulse, the restarted code, VREG not settled fails), tests/test_sensor_predict.py (the offset and both candidates); `make sensor` and the bench at ss and ff on a clean clone of e1a25b7 (hand runs, schematic): at ss the measure runs started at taps 6 and 7 and those at 6 were stopped when the trim chose 7; at ss and ff the bench refused the restarted codes, VREG still moving 0.29-1.07 mV 150 ns after the supply's move (docs/failures.md, Whole sensor 18) | built; the supply code is not taken at ss or ff (the regulator's settling): open |
|  R25 a run's cost is its device count times its length | major | the interpolator in 10 segments of kit devices with m (seven of weight 4, two of 1, one of 2) with 20 select inverters; lighter flops for rdll's start count and gear; decisions in 3 cycles (one synchroniser flop on EARLY, resolution time at least 3.9 ns); the cost map as a bench (`make cost-map`) | cost map (`make cost-map`, tt, window 120-220 ns, schematic; README, "Simulation speed"): 1,278 MOSFETs and 4.18 wall s a simulated ns on 4c1354d, 1,007 and 3.46 on 511d01a, 130-135 points a ns and 31-32% rejected in both, 92% device evaluation; the DLL alone 1.62 and 1.51; a maximum step or `itl4=30` cut nothing (docs/failures.md, Whole sensor 8); `make sensor` at tt on 511d01a (hand run, schematic): first codes 0.91-0.96 us after EN, LOCKED 55-61 cycles after DLL_RST, the trim run with its ripple codes 1.561 us in 103 CPU-min, the measure runs 0.97-0.99 us in 70-80 min of wall time on a shared machine; the dll bench 7.8-11.0 min a run at trtol 7, 15-18.5 at trtol 1 (tt, hand runs on 156711e); CI on 511d01a 2,483 s with the sensor bench cut; trtol 2, 3 and 7 cut 22-51% of the points but move edges 3-13 ps (Whole sensor 12); 993 MOSFETs with cpath's off gates as kit devices with m (`make devices`) | open: a measure run 65-90 CPU-min against 45 and the trim run 94 against 60 (e1a25b7, tt, nine runs sharing the machine), lock above 60 cycles at five points, so the sensor bench is still cut in CI |

## Second review of the plan

| case | severity | fix | shown by | state |
|---|---|---|---|---|
| 1. EN low erased the stored trim, so a sensor switched off between readings lost M and N_C | fatal | only RST_N clears M and NC; EN low resets the search, the lock and the sums; LOAD is taken with EN low or high; M_IN outside the trim bracket is refused (rtl/README.md) | ctrl bench: EN off-on case after a LOAD and after a trim, 0 failures | shown |

## Findings of the landings

| finding | severity | fix in the design | shown by | state |
|---|---|---|---|---|
| The ripple row missed: a VDD step reached VREG before the regulator answered; the bench never put weight 2-8 decisions on a ripple edge | major | ripple bench restarts; regulator gate shielded, gate capacitance | benches/ripple.py: 1 LSB (19ea1c0) | shown at tt |
| First code 10 LSB off at ss: search started at LOCKED while VREG rose | fatal | no search before 80 cycles from VREG_EN | row vreg_ready; ctrl bench early-lock case; fault ctrl_no_hold; ss first code +0.25 LSB | shown at ss, ff |
| README claimed ±4 C as a property while ss reads 85 C 5.77 C warm | major | none yet; README states ±4 C as the specification's aim | README results row error; signoff/pending | open: fails at ss on transistors |
