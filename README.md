# SERTEL — dual-DLL time-domain temperature sensor (IHP SG13G2)

SERTEL is transistor-level IP for an IHP SG13G2 radio transceiver. It is specified to report die temperature within
±4 C over -20 to 85 C after a single trim at 30 C, on the 1.2 V supply that the baseband shares. At the slow corner
the transistors miss this today: 85 C reads 5.77 C warm (Results). It follows the technique of
"Dual-DLL-Based CMOS All-Digital Temperature Sensor for Microprocessor Thermal Monitoring" (Woo et al., ISSCC). A
delay line's delay separates into T^alpha times a process term, so one trim point removes the process, and a
reference DLL locked to the 100 MHz clock measures the line's delay against temperature-independent taps.

In production at 30 C the controller picks the sensing-line tap M whose delay lies just before 60% of the clock
period and stores the code N_C. In use it finds the code N_m = 32 n + k (DLL tap n, interpolator step k, LSB
19.53 ps) whose reference edge last precedes the sensing edge, and the radio's firmware computes
T = T_C (N_m/N_C)^(1/alpha) with the committed alpha of model/alpha.json.


```
 CLK ─► clkin ─┬─► rdll: 16 current-starved cells, TAP0..16 ─► tapmux (9:1 even, 8:1 odd) + shapers ─► pi (10 segments) ─► obuf ─ D ─┐
   (stopped    │          bbpd_r / win / early / gear flops (TAP0 domain), FAST/COARSE/FINE pump, cmim filter VSS|VDD           │
   while EN    └─► rcell (copy of the DLL's first cell) ─► core: lvl_dn ─► 24 cmim-loaded long-NMOS inverter pairs            ▼
   is low)         ─► mux on taps 6..11 (M) ─► lvl_up ─► cpath: mux leaf, shaper, pi_rep, dither, obuf ─ C ─► bbpd_m ─► EARLY
                   vreg: VREF ─► cascoded gain stage + PMOS pass ─► VREG (line, mux, level shifters only)
 ctrl (SystemVerilog, co-simulated through d_cosim + Verilator): start, lock detect, VREG's hold (80 cycles), bounded trim search of M in [6, 11],
      floor search of (n,k) in 3-cycle decisions, dither, 16-code sums; true selects into each block's own kit gates on VDD
```

The interpolator has seven units of weight 4 and units of weight 1, 1 and 2 (W0-W6, W7, W8, W9). The controller's
map from the step k to these lines, its timing and its answers to bad input are in rtl/README.md. Every select
that gates a signal path enters through its block's own kit gates on VDD, so it follows the supply. With EN low the
clock stops at clkin's input, and rdll clears its gear and parks VCTRL and VPB at VSS with no DC path. No search,
trim decision or code comes before 80 clock cycles after EN is taken (800 ns), so that VREG has settled to 0.5 mV
(row vreg_ready), even when the DLL locks sooner.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V, shared with the baseband logic |
| CLK | in | 100 MHz clock |
| VREF | in | regulator reference, 1.0 V through 10 kOhm in the benches, no load current |
| RST_N | in | asynchronous reset, clears the stored trim |
| EN | in | starts the regulator and the DLL; low stops the clock at clkin and parks the DLL |
| TRIM | in | 1 runs the production trim at 30 C, 0 measures |
| M_IN[4:0], NC_IN[12:0], LOAD | in | stored trim restored from the radio's fuses; M_IN outside 6-11 is refused |
| CODE[8:0], CODE_VALID | out | single code N_m and its strobe |
| AVG[12:0], AVG_VALID | out | sum of 16 dithered single codes |
| M[4:0], NC[12:0] | out | trimmed tap and trim code |
| LOCKED, LOCK_FAIL | out | DLL locked (codes follow once VREG's hold has also passed); no lock within 512 cycles |

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.14-1.26 V (1.20 V typical), with up to 40 mV peak-to-peak ripple at 12.5 MHz |
| temperature | -20 to 85 C, trimmed at 30 C |
| clock | 100 MHz |
| corners | tt, ss, ff, sf, fs of the kit's sg13_lv devices and cmim capacitors |

## Results

The figures below come from the runs named beside them. "Schematic" means the blocks' xschem/SPICE netlists with
estimated wire loads, simulated in ngspice 45 with the kit's PSP models; "extracted" means the drawn core's Magic
extraction (C only, `signoff extract signoff/core.toml core`), which core.toml simulates. "Hand run" means a
`signoff sim` run made while designing; "CI" means the clean-clone run recorded at the end of this section.

| row (limit) | figure | from | state |
|---|---|---|---|
| function_tt: error at -20/85 C from single codes ≤ 4 C, tt | 1.93 C: M = 8, N_C = 294 at 30 C; 255 at -20 C reads -18.07 C (+1.93 C), 338 at 85 C reads 85.88 C (+0.88 C) with the committed alpha 0.82435; at ss (M = 6, N_C = 283): 247 at -20 C reads -16.12 C (+3.88), 329 at 85 C reads 90.77 C (+5.77); at ff (M = 10, N_C = 298): 343 at 85 C reads 86.39 C (+1.39); no code in CI (the bench is cut at 10 minutes) | tt: `make sensor` on 19ea1c0, hand run, extracted core, with the controller before VREG's hold (LOCKED came 430-700 ns after VREG_EN there, before the hold's end; not rerun); ss and ff: the sensor bench's runs (benches/sertel_run.py) on 93e9a9d through a scratch command bench, hand runs, extracted core, to the first code, with the taps that the core bench's trim gives (ss 6, ff 10; the trim runs chose the same), no supply move; the ss 85 C run after CI, alone; the ff -20 C run was stopped to leave the cores to CI, and its rerun did not end within the session | met at tt in that run; open in CI |
| function: residual at bbpd_m ≤ 1 LSB | tt: 0.91 (30 C), 0.36 (-20 C), 0.99 (85 C) LSB; ss: 0.62 (30 C), 0.25 (-20 C), 0.73 (85 C); ff: 0.52 (30 C), 0.80 LSB (85 C) | tt: `make sensor` on 19ea1c0, hand run, extracted core, with the controller before VREG's hold (LOCKED came 430-700 ns after VREG_EN there, before the hold's end; not rerun); ss and ff: the sensor bench's runs (benches/sertel_run.py) on 93e9a9d through a scratch command bench, hand runs, extracted core, to the first code, with the taps that the core bench's trim gives (ss 6, ff 10; the trim runs chose the same), no supply move; the ss 85 C run after CI, alone; the ff -20 C run was stopped to leave the cores to CI, and its rerun did not end within the session | met at tt (0.01 LSB to spare at 85 C), ss and ff in those runs (ff -20 C not run); open in CI |
| resolution ≤ 1.5 C/LSB | 1.282 C/LSB at tt in the whole sensor; on e1a25b7 1.220 (ss), 1.279 (ff) (schematic core, the regulator before 19ea1c0); on 93e9a9d 1.389 C/LSB at ss (247, 283, 329 at -20, 30, 85 C; hand runs as in first_code; ff -20 C not run); the core alone: 1.313 (tt, with the select gates), 1.244 (ss), 1.258 (ff), 1.351 (sf), 1.264 (fs) C/LSB at the trimmed tap | tt: `make sensor` on 19ea1c0, hand run, extracted core; ss and ff: the same bench at ss and ff (`signoff sim signoff/sertel.toml sensor_full --corner ss`, `ff`) on a clean clone of e1a25b7, hand runs, schematic core and the regulator before 19ea1c0 (not rerun since); core bench hand runs (`make alpha-corners` on 4c1354d; tt again on 511d01a), schematic | met at tt, ss and ff in those runs; open in CI |
| first_code ≤ 3 us | ss: 1.170 (trim run), 1.080 (-20 C), 1.080 us (85 C); ff: 1.170 (trim run), 1.080 us (85 C) after EN at 60 ns: every run locked before VREG's hold ended (LOCKED 450-720 ns after VREG_EN), so each search started at the hold's end, 800 ns after VREG_EN; tt on 19ea1c0, before the hold: 1.100, 0.950, 0.990 us; the dll bench locks 49-66 cycles after DLL_RST at the ten corner points | ss and ff: the sensor bench's runs (benches/sertel_run.py) on 93e9a9d through a scratch command bench, hand runs, extracted core, to the first code, with the taps that the core bench's trim gives (ss 6, ff 10; the trim runs chose the same), no supply move; the ss 85 C run after CI, alone; the ff -20 C run was stopped to leave the cores to CI, and its rerun did not end within the session; tt: `make sensor` on 19ea1c0, hand run, extracted core, with the controller before VREG's hold (LOCKED came 430-700 ns after VREG_EN there, before the hold's end; not rerun); dll bench hand runs (`make dll-corners` on e1a25b7's circuits before it was committed, trtol 1), schematic | met at tt, ss and ff in those runs; open in CI |
| power ≤ 1.2 mW | 0.995 mW at tt, 30 C, supply power from LOCKED to the first code (the controller before VREG's hold; the bench now starts the window at the search's start); 0.847 mW (ss, 30 C), 1.213 mW (ff, 30 C) from the search's start, 93e9a9d, hand runs as in first_code (the row is held at tt only); with EN low rdll and clkin draw 16 nW at tt 30 C and 152 nW at 85 C | `make sensor` on 19ea1c0, hand run, extracted core; dll_off deck on 511d01a (`make dll-off`), schematic | met at tt in that run; open in CI |
| dc_supply ≤ 1 LSB, ripple ≤ 2 LSB | dc_supply fails: the core alone moves by more than 1 LSB across 1.14-1.26 V at ss and ff (and the bench on e1a25b7 took no supply code at ss and ff, since VREG still moved 0.29-1.07 mV during the conversion restarted 150 ns after the supply's move); ripple: 1 LSB at tt: codes 294, 293 and 293 against 294 (1 LSB) with the decisions of weight 8, 4 and 2 each on the cycle launched at a rising ripple edge, C - D moved -0.44, -0.23 and -0.59 LSB there, and at most 1.20 LSB over all 27 decisions (decision 2 at 40 ns, 90 LSB from its trial); on 8c228f0, before the regulator's repair, 3 LSB and 2.54 LSB | dc_supply: the same bench at ss and ff on a clean clone of e1a25b7 (hand runs, schematic); ripple: the ripple bench's pair in `make sensor` on 19ea1c0 at tt, 29.4 C, M = 8 (hand run, extracted core; the run of restarts rerun alone from the bench's own deck after the session's end cut it at 1.17 us); `make ripple` on 8c228f0 (hand run, extracted core) | dc_supply fails: the core alone moves by more than 1 LSB across 1.14-1.26 V at ss and ff; ripple met at tt in that run, open in CI |
| dll_lock ≤ 19.5 ps | 4.4 (tt -20 C), 5.6 (tt 85 C), 3.0 (ss -20 C), 4.2 (ss 85 C), 7.8 (ff -20 C), 4.3 (ff 85 C), 8.5 (sf -20 C), 4.1 (sf 85 C), 11.7 (fs -20 C), 8.8 (fs 85 C) ps after 57, 62, 49, 66, 58, 51, 53, 65, 62, 64 cycles; on e1a25b7's rdll with 156711e's interpolator (before the interpolator's shaper bias): 3.4-10.4 ps after 40-73 cycles | dll bench from EN, `make dll-corners` on e1a25b7's circuits (before it was committed) (the FAST sink 1.6u and the interpolator of e1a25b7), schematic, trtol 1, eight runs at once | met; lock above 60 cycles at five points |
| vreg_stability ≥ 45° | 63.0° (tt), 64.1° (ss), 63.8° (ff), 61.0° (sf), 65.2° (fs), the worse of the idle and running line; loop gain 53.9 dB at ss; CI: 60.96° worst | vreg bench, hand runs on 19ea1c0 and again on a62cd17 (the same to 0.01°), CI on a62cd17, schematic | met |
| core_resolution ≤ 1.5 C/LSB | extracted: 1.2598 (tt, tap 8: 5.794 ns at 30 C, 5.019 ns at -20 C, 6.660 ns at 85 C), 1.3598 (ss, tap 6), 1.2195 C/LSB (ff, tap 10) | core bench (core.toml) on the extraction, CI on a62cd17 | met on the extracted core |
| core layout (drc, lvs, pex of core.toml) | the whole core with the regulator: DRC 0 violations (kit deck), LVS matched (263 devices and 13 ports; the row's end dummies dropped as shorted), 4,194 fF of extracted wiring (most of it the regulator's gate capacitor and its plates between VREG, VSS and VDD), 78,762 um2; the extraction holds 264 MOSFETs, 42 of them the gate capacitor's fingers | `make layout-check`, `signoff run signoff/core.toml --only pex` and `signoff extract signoff/core.toml core`, hand runs and CI on a62cd17 | met |
| error, model_agrees | ss, single codes after the 30 C trim (M = 6, N_C = 283): 247 at -20 C reads +3.88 C, 329 at 85 C reads +5.77 C with the committed alpha 0.82435; no averaged code, no mismatch draws | the sensor bench's runs (benches/sertel_run.py) on 93e9a9d through a scratch command bench, hand runs, extracted core, to the first code, tap 6, no supply move; the 85 C run after CI, alone | fails at ss on transistors; the model is not built |
| vreg_ready ≥ 0 ns | hold 800 ns less VREG's settling to 0.5 mV: 439 (tt, settled 361 ns after EN), 139 (ss, 661), 559 (ff, 241), 369 (sf, 431), 549 ns (fs, 251); at ss also settled 631 ns (30 C) and 621 ns (85 C); start to 1%: 0.21 (tt), 0.42 (ss), 0.12 (ff), 0.22 (sf), 0.21 us (fs), against the architecture's budget of 0.3 us, missed at ss | vreg_start bench with benches/vreg_ready.py, extracted core at tap 8, CI on 93e9a9d; the ss temperatures: hand runs | met |
| ctrl_bench, ctrl_reset | 0 failures, 0 unknown outputs; 13 searches waited for VREG's hold after an earlier lock | ctrl bench (Icarus), logic, CI on 93e9a9d | met |
| flow_route, flow_setup, flow_hold | 0 violations; +2.77 ns setup (slow), +0.097 ns hold (fast) | flow (OpenROAD, ihp-sg13g2, slow/fast, 5% derate), hand run and CI on 93e9a9d | met |

CI: `.ci/run` on a clean clone of ad13824 (documents only since 93e9a9d), with an empty HOME and shared/ beside the clone, passed in 3,699 s on an otherwise idle machine: sertel.toml SIGNOFF OPEN, 8 of 18 spec items, faults 3 of 3; core.toml SIGNOFF PASS. Earlier: 93e9a9d passed in 5,724 s: sertel.toml SIGNOFF OPEN, 8 of 18 spec items passed (dll_lock 3.0-11.7 ps, vreg_stability 60.96° worst, vreg_ready 139-559 ns, the five logic rows), faults ctrl_floor, ctrl_no_hold and vreg_cc_node caught, the sensor bench cut at its 10 minutes; core.toml SIGNOFF PASS (DRC 0, LVS matched, core_resolution 1.2195-1.3598 C/LSB). Earlier: `.ci/run` on a clean clone of a62cd17, with an empty HOME and shared/ beside the clone, passed in 7,444 s (the ripple bench's run of restarts shared the machine throughout, and the ss and ff sensor benches at the lowest priority for its first 80 minutes). sertel.toml: SIGNOFF OPEN, lock passed, 7 of 17 spec items passed in 4,634 s (dll_lock 11.7 ps worst at the ten points, vreg_stability 60.96° worst, the five logic rows), faults vreg_cc_node and ctrl_floor caught; the sensor bench was cut at its 10 minutes at every corner, in the core's tap prediction. core.toml: SIGNOFF PASS in 2,722 s of spec: DRC 0 violations, LVS 263 devices and 13 ports matched, 4,194 fF of extracted wiring, core_resolution 1.2195-1.3598 C/LSB on the extracted core. cc3b0ab then runs the core bench's -20 and 85 C runs side by side: `signoff run signoff/core.toml` on a clean clone of it (after `make netlist cosim layout` and the project's tests, 183 passed) gave SIGNOFF PASS with the same figures in 1,933 s of spec; the whole of `.ci/run` was not run again on it. The CI run on 19ea1c0 failed: its core bench timed out (docs/failures.md, Core, Regulator third cut, 11). Earlier: fb6f9ba passed in 3,769 s, 6a4e153 in 2,046 s on an otherwise idle machine. The other figures above are hand runs.

## Simulation speed (R11, R17, R25)

A whole-sensor transient costs its device count times its simulated length. The time step follows the running DLL
(about 130 accepted points a simulated ns, with or without the other blocks), 31-32% of the points are rejected by
the truncation-error control, and 92% of the CPU time is device evaluation: about 3.3 ms of CPU a simulated ns for
each MOSFET instance on an unloaded machine. ngspice's OSDI models have no bypass, so a block that holds still costs as much as one that
switches. The cost map (`make cost-map`, tt, the trim run's deck in copies of the top with blocks removed, window
120-220 ns after EN at 60 ns, one thread a copy, four copies at once, schematic) gives:

| copy | 4c1354d: MOSFETs | points a ns | rejected | wall s a ns | 511d01a: MOSFETs | points a ns | rejected | wall s a ns |
|---|---|---|---|---|---|---|---|---|
| DLL alone (clkin, rdll, controller) | 524 | 134.2 | 31.0% | 1.62 | 429 | 131.3 | 31.3% | 1.51 |
| with tapmux | 568 | 132.2 | 31.9% | 1.78 | 541 | 129.4 | 32.4% | 1.84 |
| with tapmux and pi | 966 | 131.9 | 31.8% | 3.03 | 671 | 129.0 | 32.0% | 2.23 |
| whole sensor | 1,278 | 135.0 | 31.7% | 4.18 | 1,007 | 132.3 | 32.0% | 3.46 |

"Wall s a ns" is ngspice's analysis time over the window, which is wall-clock time (docs/failures.md, Whole sensor
9); it stands for CPU time only while the machine has fewer jobs than cores. The 4c1354d copies ran with two to four
other simulations on the 8 cores, the 511d01a copies with five to seven, so the second set reads about 5% high (3.27
against 3.44 ms a MOSFET a ns). Device evaluation was 92.1-92.3% of the
time in every copy. A maximum time step of 10, 20 or 40 ps, or `itl4=30`, cut nothing (docs/failures.md, Whole
sensor 8). A looser truncation tolerance cuts points but moves edges by more than the 1 ps allowed: the whole deck
at trtol 1, 2, 3 and 7 took 132.3, 103.3, 89.2 and 64.3 accepted points a ns and moved TAP16's edges by up to 3.1,
5.7 and 12.9 ps against trtol 1 (hand runs on 156711e, tt, schematic; Whole sensor 12). ngspice runs at trtol 1
whenever the controller's d_cosim is in the deck, so every configuration sets `trtol=1` and the block benches
integrate as the whole sensor does; a dll run then cost 15-18.5 minutes at tt on 156711e (Whole sensor 13), and
1,635-2,232 s at the five corners in `.ci/run` on a clean clone of 5be944b (schematic; Whole sensor 24).

| quantity | value | how it was measured |
|---|---|---|
| whole-sensor netlist | 994 MOSFET instances: rdll 415 (18 dcells, cp, four light flops cells/dffr, two kit flops, two kit latches), core 209 (with 24 select-gate devices and the regulator's gate capacitor), pi 130 (10 segments, 20 select inverters), cpath 102 (the mux leaf's eight off gates as two kit devices with m=8), tapmux 112 (with 68 select-gate devices), clkin 14, rcell 12; 64 cap_cmim instances, 4 kit resistors, 35 estimated wire loads; with the core's extraction in place of its schematic (264 MOSFETs, 42 of them the regulator's gate capacitor's fingers) a whole-sensor run simulates 1,049 | `make devices` (benches/devices.py) on 19ea1c0 |
| one whole-sensor run | tt on 19ea1c0's extracted core (its gate capacitor drawn as 231 devices, 453 MOSFETs in the core): trim run 1.161 us simulated in 175.6 min of wall time, cold run 1.011 us in 163.7, hot run 1.051 us in 142.6, the ripple bench's clean run 0.901 us in 132.0, its run of restarts 1.601 us in 258.2 (rerun alone beside CI; 131 points a ns) (ngspice's elapsed time, five runs at once with the ss bench's and other simulations, 10-12 on the 8 cores, so not CPU minutes); 115-138 accepted points a ns, 31-32% rejected; the core's tap prediction 26 min. On e1a25b7 (schematic): trim run with its ripple code 1.401 us, 93.8 CPU-min; hot run 1.081 us, 64.8 CPU-min (the kernel's count with 10 other simulations) | `make sensor` on 19ea1c0 (hand run; the bench's process ended with the session, so its figures were taken from the finished runs' logs and raw files with the bench's own measure); `make sensor` on a clean clone of e1a25b7 |
| whole-sensor runs on 93e9a9d | extracted core, to the first code: ss trim run 1.231 us simulated in 104.3 CPU-min, ss -20 C 1.141 us in 103.1, ff trim run 1.231 us in 118.0, ff 85 C 1.141 us in 104.2 (the kernel's count, with CI's simulations on the same 8 cores); ss 85 C 1.141 us in 68.5 after CI, beside one other run; 126 accepted points a ns, 31% rejected (ff 85 C) | the hand runs of the first_code row |
| a trim run with one ripple code | 1.291 us simulated, first code 0.960 us after EN, 81.3 CPU-min with seven other simulations on the 8 cores; codes 282 and 282 | the trim run of benches/sertel_run.py alone through a scratch bench, tt, on 156711e with trtol 1 and e1a25b7's C path (hand run, schematic) |
| CI's total | 5,724 s (95 min) for `.ci/run` on a clean clone of 93e9a9d, beside four whole-sensor hand runs at normal priority (sertel.toml's spec 4,600 s with the vreg_start bench's five runs of about 14 minutes, extracted core; core.toml's spec 5,676 s, its niced core bench waiting behind the hand runs; DRC 1,320 s, LVS 505 s); 5,222 s (87 min) on a clean clone of 3b3a2de on an idle machine, core.toml beside sertel.toml at the lowest priority (sertel.toml's spec 4,881 s: the dll bench's ten runs 2,046-2,593 s each in two waves (schematic), the sensor bench cut at 10 minutes at five corners; core.toml's core bench 4,825-5,178 s a corner on the extracted core, mostly waiting); 6,083 s (101 min) on 5be944b with the two in turn (dll runs 1,635-2,232 s, core.toml's spec 1,904 s); the landing of 5be944b took 7,031 s and failed; the architecture's aim is 30 minutes, its bound 90 | the CI run's own wall-time line and signoff's report |

The run's budgets (a measure run at tt within 45 CPU-min, the longest within 60, CI within 90 minutes with no bench
cut) are not met, so CI gives the sensor bench 10 minutes and its rows stand on signoff/pending. A run costs about
0.55 CPU-min a clock cycle at tt on an idle machine: the start takes at least VREG's hold of 81 cycles from EN, a
conversion 27, so a measure run cannot fall under about 60 CPU-min. The levers tried so far are in
docs/failures.md (Whole sensor 8, 12, 14, 17): the segmented interpolator and lighter flops cut 17% a simulated ns;
no time-step setting holds the edges within 1 ps; a PSP library compiled here is no faster than the kit's.

## Commands

    make sensor     # the main job: trim at 30 C, then single codes at -20 and 85 C, whole sensor at typical
    make test       # what CI runs: the project's tests, signoff on every configuration, the pending list

`make sensor` prints the trimmed tap, the three codes, the temperature error, the first-code time, the residual at
the phase detector, the power, the resolution, the ripple row's figures and each run's CPU minutes and simulated
length. At tt it runs five whole-sensor runs at once: the trim at 30 C, measures at -20 and 85 C, and the ripple
bench's pair at 29.4 C (a clean run, and a run under the 40 mV 12.5 MHz square whose LOAD restarts put the decisions
of weight 8, 4 and 2 on the cycle launched at a rising ripple edge). `make ripple` runs that pair alone. Other targets:
`make cost-map` (points and CPU a simulated ns with blocks removed), `make pi-mismatch` (the interpolator with three
fixed-seed mismatch draws), `python3 benches/pi_quick.py NAME [--seed N]` (the interpolator alone
behind ideal taps, a sizing bench, not a signoff figure), `make dll-off` (the DLL's supply current with EN low), `make netlist` (xschem leaf cells),
`make cosim` (the controller's Verilator library for d_cosim), `make ripple-phase` (the C-D shift against the ripple's phase), `signoff sim signoff/sertel.toml vreg_ripple --corner tt` (VREG under the ripple over a line edge's flight), `make ctrl-spice` (spice/ctrl.spice from the RTL),
`make dll`, `make dll-cell`, `make dll-corners`, `make alpha-corners`, `make ctrl-check`, `make flow`,
`make rtl-bad`, `make review` (doc/design_review.rst from docs/review.md), `make devices` (device count of the whole-sensor netlist), and the block sweeps listed in mk/*.mk.
`make layout` (build/layout/core.gds from layout/core.tcl and layout/fix_res.py), `make layout-png`
(docs/core_layout.png) and `make layout-check` (signoff's drc and lvs groups on signoff/core.toml).

## Sign-off

The project needs the `signoff` command (installed on this machine; `signoff help`). It judges every configuration
in signoff/: sertel.toml (the whole sensor, kind models, including the locked limits signoff/sertel.limits.toml)
and core.toml (the drawn core, kind analog, including signoff/core.limits.toml). Its last line is the verdict; only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the list of
rows not yet met and parts not yet built, which CI prints.

## Layout of the repository

    cells/    xschem leaf cells (.sch, .sym)        spice/    hand-written levels above them, one block a file
    rtl/      the controller and its co-simulation wrapper (rtl/README.md states its rules)
    benches/  ngspice decks and command benches     model/    the Python model (alpha fit so far)
    flow/     the controller's OpenROAD flow        signoff/  configurations, locked limits, pending
    layout/   the core's Magic script (core.tcl) and its KLayout plot script
    tests/    unit tests, cases/, fixtures/, faults/ (deliberate test bugs as patches)
    docs/     review table (docs/review.md: R1-R25), failure notes (docs/failures.md)
    doc/      design review (doc/design_review.rst, generated from the review table by `make review`)
