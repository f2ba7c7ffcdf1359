# SERTEL — dual-DLL time-domain temperature sensor (IHP SG13G2)

SERTEL is transistor-level IP for an IHP SG13G2 radio transceiver: it reports die temperature within ±4 C over
-20 to 85 C after a single trim at 30 C, on the 1.2 V supply that the baseband shares. It follows the technique of
"Dual-DLL-Based CMOS All-Digital Temperature Sensor for Microprocessor Thermal Monitoring" (Woo et al., ISSCC): a
delay line's delay separates into T^alpha times a process term, so one trim point removes the process, and a
reference DLL locked to the 100 MHz clock measures the line's delay against temperature-independent taps.

In production at 30 C the controller picks the sensing-line tap M whose delay lies just before 60% of the clock
period and stores the code N_C; in use it finds the code N_m = 32 n + k (DLL tap n, interpolator step k, LSB 19.53 ps)
whose reference edge last precedes the sensing edge, and the radio's firmware computes T = T_C (N_m/N_C)^(1/alpha).

```
 CLK ─► clkin ─┬─► rdll: 16 current-starved cells, TAP0..16 ─► tapmux (9:1 even, 8:1 odd) + shapers ─► pi (k/32) ─► obuf ─ D ─┐
               │          bbpd_r / win / early / gear flops (TAP0 domain), FAST/COARSE/FINE pump, cmim filter VSS|VDD     │
               └─► rcell (copy of the DLL's first cell) ─► core: lvl_dn ─► 24 cmim-loaded long-NMOS inverter pairs      ▼
                   ─► mux on taps 6..11 (M) ─► lvl_up ─► cpath: mux leaf, shaper, pi_rep, dither, obuf ─ C ─► bbpd_m ─► EARLY
                   vreg: VREF ─► cascoded gain stage + PMOS pass ─► VREG (line, mux, level shifters only)
 ctrl (SystemVerilog, co-simulated through d_cosim + Verilator): start, lock detect, bounded trim search of M in [6, 11],
      floor search of (n,k), dither, 16-code sums; selects into each block's own kit gates on VDD
```

## State, plainly

The whole sensor has converted on transistors at typical outside CI (`make sensor`, schematic), twice. The second
run (build/signoff/sensor.tt2), with the present sensing cell and the present alpha but the FINE pump before its
dummy switches, met function_tt: the trim chose tap 8 and stored N_C = 282 at 30 C, the measure runs read 245 at
-20 C and 326 at 85 C, that is -17.55 C and 88.30 C with alpha 0.82435: 3.30 C at 85 C against 4 C; 1.35 C/LSB,
first code 1.05-1.25 us after EN, 0.91 mW, and no code moved under the 40 mV ripple (282, 282, 282). In CI no
code comes, so these rows stay open. Where it stands:

1. **A whole-sensor run is too slow for CI.** One run to its first code costs one to two and a half hours of one
   thread on this machine, more than CI's 120 minutes for everything, so CI cuts the sensor bench at 10 minutes
   and its rows stand on signoff/pending (see "Simulation speed" below). `make sensor` runs the same bench whole.
2. **The reference DLL locks at all ten corner points.** The FINE pump's dumps now sit at a copy of VCTRL and
   half-size dummy switches take back the BB switches' charge, so a BBPD flip no longer kicks VCTRL the wrong way
   (the pump alone: -12 to +3 uV against +38 to +125 uV before, cp_kick bench). The dll bench (1.0 us from a supply
   ramp, hand runs, schematic, build/signoff/dll.pump) locks at tt, ss, ff, sf and fs at -20 and 85 C, 4.7-14.3 ps
   from the clock edge after 47-74 cycles; fs 85 C is over the 70-cycle budget. No whole-sensor run has been made
   with this pump yet.
3. **The error left at tt is the law's bend and the reference's linearity, not alpha's fit.** The sensing delay's
   log-log slope rises with temperature, so one alpha leaves the two ends warm; with the PMOS at 8u (it was 4u) the
   bend leaves 1.48 C at tt (1.99 C before), alpha now fitted on codes and anchored at the trim point
   (model/fit_alpha.py on the core and paths benches' hand runs at tt, build/alpha, schematic; `make alpha-json`). In both whole-sensor runs the 30 C code (with its residual) came out 0.7 LSB (second run) and
   1.0 LSB (first run) below the core and paths benches' prediction, while -20 and 85 C agreed within 0.4 LSB: in
   the trim runs the reference taps 8-9 sat about 20 ps late against taps 10 and 12 (the DLL's tap spacing, read
   from the runs' D and C edges at each trial), and N_C carries that into both ends.

The blocks that can be judged alone are further on: the core meets its resolution row with margin at every corner
on its schematic, alpha spreads ±2.5% over five corners, the interpolator's INL is 0.31 LSB and the dither steps
are within 0.024 LSB of a quarter (pi and dither benches at tt behind the locked DLL, hand runs,
build/signoff/pi.tt.sim.pi and dither.tt.sim.dither, schematic), and the controller, its reset test and its flow pass.

## Results

The figures below come from the runs named beside them. "Schematic" means the blocks' xschem/SPICE netlists with
estimated wire loads, simulated in ngspice 45 with the kit's PSP models; nothing is extracted yet. "Hand run" means a
`signoff sim` run made while designing; "CI" means the clean-clone run recorded at the end of this section.

| row (limit) | figure | from | state |
|---|---|---|---|
| function_tt: error at -20/85 C from single codes ≤ 4 C, tt | 3.30 C: M = 8, N_C = 282 at 30 C; 245 at -20 C reads -17.55 C (+2.45 C), 326 at 85 C reads 88.30 C (+3.30 C) with the committed alpha 0.82435; the first run (PMOS-4u cell, alpha 0.83939 fitted on the core's delay, build/signoff/sensor.tt) gave 4.33 C; no code in CI (the bench is cut at 10 minutes) | `make sensor` at tt (build/signoff/sensor.tt2; the bench's own printout), schematic, the FINE pump before its dummy switches | met at tt in that run; open in CI |
| function: residual at bbpd_m ≤ 1 LSB | 0.860 (30 C), 0.25 (-20 C), 0.22 (85 C) LSB at tt; no code in CI | `make sensor` at tt (build/signoff/sensor.tt2; the bench's own printout), schematic, the FINE pump before its dummy switches | met at tt in that run; ss and ff not run |
| resolution ≤ 1.5 C/LSB | 1.35 C/LSB in the whole sensor at tt (codes 245, 282, 326); the core alone: 1.312 (tt), 1.244 (ss), 1.258 (ff), 1.351 (sf), 1.264 (fs) C/LSB at the trimmed tap | `make sensor` at tt (build/signoff/sensor.tt2; the bench's own printout), schematic, the FINE pump before its dummy switches; core bench, hand runs (`make alpha-corners`, build/alpha), schematic | met at tt in that run; ss and ff not run |
| first_code ≤ 3 us | 1.250 us (trim run: LOCKED at 0.830 us, first code at 1.310 us; EN at 60 ns), 1.050 us (-20 C), 1.160 us (85 C) at tt; with the present pump the DLL locks 47-74 cycles after DLL_RST at all ten points of the dll bench | `make sensor` at tt (build/signoff/sensor.tt2; the bench's own printout), schematic, the FINE pump before its dummy switches; dll bench hand runs (build/signoff/dll.pump), schematic | met at tt in that run; ss and ff not run |
| power ≤ 1.2 mW | 0.909 mW at tt, 30 C, supply power from LOCKED to the first code; core 255-358 uW over the corners (297 at tt), rdll with its loads 242-427 uW | `make sensor` at tt (build/signoff/sensor.tt2; the bench's own printout), schematic, the FINE pump before its dummy switches; core and dll benches, hand runs, schematic | met at tt in that run |
| dc_supply ≤ 1 LSB, ripple ≤ 2 LSB | ripple: 0 LSB at tt (the trim run's codes 282, then 282 and 282 with the 40 mV, 12.5 MHz square on the supply); dc_supply not run (ss and ff); the regulator misses its own budgets (line 0.52-1.29 mV against 0.5, step 4.39 mV against 0.6; PMOS-4u line) | `make sensor` at tt (build/signoff/sensor.tt2; the bench's own printout), schematic, the FINE pump before its dummy switches; vreg_line, vreg_step hand runs, schematic | ripple met at tt in that run; dc_supply open |
| dll_lock ≤ 19.5 ps | hand runs with the present pump: 8.6 (tt -20 C), 5.5 (tt 85 C), 4.7 (ss -20 C), 7.2 (ss 85 C), 11.2 (ff -20 C), 5.6 (ff 85 C), 10.0 (sf -20 C), 7.8 (sf 85 C), 14.3 (fs -20 C), 12.4 (fs 85 C) ps after 47-74 cycles; CI on 1908c4e (the earlier pump): nine of ten, fs -20 C no LOCKED | dll bench, hand runs (build/signoff/dll.pump/k.a2.*), schematic | met at the ten points in hand runs |
| vreg_stability ≥ 45° | 60.8° (tt), 60.6° (ss), 57.3° (ff), 59.3° (sf), 57.1° (fs), the worse of the light and heavy line (PMOS-8u line) | vreg bench, hand runs (build/signoff/vreg.c), schematic | met |
| core_resolution ≤ 1.5 C/LSB | 1.312 (tt), 1.244 (ss), 1.258 (ff) | core bench (core.toml), hand runs (build/alpha), schematic | met on the schematic; the row waits for the layout |
| error, model_agrees | — | model | open: the model is not built |
| ctrl_bench, ctrl_reset | 0 failures, 0 unknown outputs | ctrl bench (Icarus), logic | met |
| flow_route, flow_setup, flow_hold | 0 violations; +2.29 ns setup, +0.096 ns hold | flow (OpenROAD, ihp-sg13g2, slow/fast, 5% derate), hand run | met |

CI: `.ci/run` on a clean clone of commit 38bb1af (the commits after it change only comments, a docstring, the README and the docs), with an empty HOME, on this machine beside one whole-sensor bench (three runs): passed in 2,987 s. It printed SIGNOFF OPEN for sertel.toml (the model row and the sensor bench's rows, the bench cut at 10 minutes; dll_lock met: ten values from 4.7 to 14.3 ps; vreg_stability met: 57.1-60.8°) and for core.toml (core_resolution waits for the layout); the faults ctrl_floor and vreg_cc_node were caught. The other figures above are hand runs.

## Simulation speed (R11, R17)

| quantity | value | how it was measured |
|---|---|---|
| whole-sensor netlist | 1,278 MOSFET instances (1,526 devices with m expanded), 86 cap_cmim instances, 4 kit resistors, 35 estimated wire loads; rdll 512, pi 398 (with R18's 64 kit inverters), core 184, cpath 116, tapmux 44, clkin 12, rcell 12 | benches/devices.py on the cells that signoff supplies (`make devices`) |
| time points and iterations | about 27 time points a simulated ns while only the clock and the DLL move (before EN), about 125 once EN is up (every block switches somewhere in each cycle); 3.4 Newton iterations a point | ngspice `rusage all` on 0-40 ns of the tt trim run's deck; the time vector of the tt trim run to 750 ns |
| cost of a simulated microsecond, tt, one thread | 0-40 ns: 94.7 s with `.options klu`, 99.6 s without (KLU 5% faster); 0-250 ns in 21 min and 250-500 ns in 33 min of CPU with six to eight other simulations on the machine: 84-132 min a simulated us once the whole sensor runs | hand runs of the tt trim run's deck (the first landing's blocks with the later rdll and paths) |
| one whole-sensor run | EN at 60 ns, DLL_RST about 40 ns later, lock 47-74 cycles after it (dll bench, present pump), trim search 4 decisions, a conversion 36 cycles: 1.05-1.25 us to the first code at tt; second tt bench (build/signoff/sensor.tt2): -20 C run 1.111 us in 5,914 s, 85 C run 1.221 us in 5,407 s, trim run with two ripple codes 2.03 us in 9,600 s (ngspice's elapsed time), 74-89 min a simulated us with 6-12 simulations sharing the 8 cores; the bench took 163 min of wall time | `make sensor` at tt (build/signoff/sensor.tt and sensor.tt2), ngspice `rusage`, run-folder file times |
| CI's total | 2,987 s (50 min) for `.ci/run` on a clean clone of commit 38bb1af beside a three-run sensor bench (spec 2,364 s), 2,835 s on 1908c4e, 3,087 s on 53515c4: build, tests, signoff on sertel.toml (spec 2,481 s on 53515c4, with the dll bench's ten 1.0 us runs and the sensor bench cut at 10 minutes at each corner) and core.toml; the architecture's aim is 30 minutes, its bound 90 | the CI run's own wall-time line |

The architecture's plan (R17: about 33 min a us, 9 whole-sensor runs in about 470 CPU-min, CI within 90 minutes)
took its cost from the first 100 ns of a run, before the line and the DLL's pump run; the measured cost of a running
sensor is about three times that, so even one run exceeds CI's 120 minutes. In CI the sensor bench therefore has 10
minutes and is cut, and its rows stand on signoff/pending with that reason; `make sensor` runs the same bench with
six hours (the tt bench took 222 min of wall time on a loaded machine). Looser time-step control is not a way out (it moves edges by 5-40 ps). What would cut the cost, in order
of gain: a shorter run (lock in fewer cycles, the measure runs' lock shared with no loss of the first_code row's
meaning), fewer devices (the eight kit flops of rdll are 272 instances, the interpolator 398), and fewer time
points (the sensing line idle until the search needs it).

## Commands

    make sensor     # the main job: trim at 30 C, then single codes at -20 and 85 C, whole sensor at typical
    make test       # what CI runs: the project's tests, signoff on every configuration, the pending list

`make sensor` prints the trimmed tap, the three codes, the temperature error, the first-code time, the residual at
the phase detector, the power and the resolution. Other targets: `make netlist` (xschem leaf cells),
`make cosim` (the controller's Verilator library for d_cosim), `make ctrl-spice` (spice/ctrl.spice from the RTL),
`make dll`, `make dll-cell`, `make dll-corners`, `make alpha-corners`, `make ctrl-check`, `make flow`,
`make rtl-bad`, `make devices` (device count of the whole-sensor netlist), and the block sweeps listed in mk/*.mk.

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
    tests/    unit tests, cases/, fixtures/, faults/ (deliberate test bugs as patches)
    docs/     review table (docs/review.md: R1-R20), failure notes (docs/failures.md)
