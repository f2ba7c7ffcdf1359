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

The whole sensor has converted on transistors at typical, once, outside CI (`make sensor`, schematic): the DLL
locked by the controller's rule, the trim chose tap 8 and stored N_C = 278 at 30 C, and the measure runs read 241
at -20 C and 323 at 85 C, that is -17.43 C and 89.33 C with the committed alpha: 1.35 C/LSB, first code 1.08-1.28 us
after EN, 0.87 mW, a code that moved by 1 LSB under the 40 mV ripple (278, 278, 279), and an error of +4.33 C at
85 C against the ±4 C of function_tt. In CI no code comes. Where it
stands:

1. **The reference DLL now locks by the controller's rule at nine of ten corner points.** bbpd_r is a pair of kit
   latches (the kit flop's 20 ps hysteresis kept the rule from firing), clocked with the gear flops and fed TAP16
   through two kit inverters of its own, so its decision sits within 2 ps of the period (dll_fine bench, tt -20 C
   and ss 85 C). The dll bench (1.0 us from a supply ramp, hand runs, schematic) gives LOCKED 54-85 cycles after
   DLL_RST with the last tap 6.4-16.7 ps from the clock edge (row: 19.5 ps) at tt, ss, ff, sf at -20 and 85 C and
   fs at 85 C; at fs -20 C the FINE loop's runs of one BBPD value last 4-9 cycles and the rule never fires. The
   cause is known and open: each BBPD flip kicks VCTRL about three FINE steps the wrong way (docs/failures.md,
   Reference DLL 22). The lock also takes longer than the 70-cycle budget at tt -20 C, ss 85 C and fs 85 C.
2. **A whole-sensor run is too slow for CI.** One run to its first code costs one and a half to three hours of one
   thread on this machine, more than CI's 120 minutes for everything, so CI cuts the sensor bench at 10 minutes
   and its rows stand on signoff/pending (see "Simulation speed" below). `make sensor` runs the same bench whole.
3. **The one run's error at 85 C is 4.33 C.** Its codes follow exponents of 0.79 between -20 and 30 C and 0.90
   between 30 and 85 C (ln of the code ratio over ln of the kelvin ratio), against the committed alpha of 0.839,
   fitted on the core's own delay. The candidates, neither measured yet: alpha fitted on codes at the trimmed tap
   (R13's second half) and the DLL's tap spacing, up to 17-26 ps off one sixteenth of the period in the dll bench.

The blocks that can be judged alone are further on: the core meets its resolution row with margin at every corner
on its schematic, alpha spreads ±2.5% over five corners, and the controller, its reset test and its flow pass.

## Results

The figures below come from the runs named beside them. "Schematic" means the blocks' xschem/SPICE netlists with
estimated wire loads, simulated in ngspice 45 with the kit's PSP models; nothing is extracted yet. "Hand run" means a
`signoff sim` run made while designing; "CI" means the clean-clone run recorded at the end of this section.

| row (limit) | figure | from | state |
|---|---|---|---|
| function_tt: error at -20/85 C from single codes ≤ 4 C, tt | 4.33 C: M = 8, N_C = 278 at 30 C; 241 at -20 C reads -17.43 C (+2.57 C), 323 at 85 C reads 89.33 C (+4.33 C) with the committed alpha 0.83939; no code in CI (the bench is cut at 10 minutes) | `make sensor` at tt (build/signoff/sensor.tt; the bench's own printout), schematic | open: 0.33 C over |
| function: residual at bbpd_m ≤ 1 LSB | 0.857 (30 C), 0.672 (-20 C), 0.312 (85 C) LSB at tt; no code in CI | `make sensor` at tt (build/signoff/sensor.tt; the bench's own printout), schematic | met at tt in that run; ss and ff not run |
| resolution ≤ 1.5 C/LSB | 1.35 C/LSB in the whole sensor at tt (codes 241, 278, 323); the core alone: 1.318 (tt), 1.286 (ss), 1.236 (ff), 1.213 (sf), 1.273 (fs) C/LSB at the trimmed tap | `make sensor` at tt (build/signoff/sensor.tt; the bench's own printout); core bench, hand runs (`make alpha-corners`), schematic | met at tt in that run; ss and ff not run |
| first_code ≤ 3 us | 1.280 us (trim run: LOCKED at 0.860 us, trim search over taps 8, 10, 9, 8, first code at 1.340 us; EN at 60 ns), 1.080 us (-20 C), 1.130 us (85 C) at tt; the DLL locks 54-85 cycles after DLL_RST at nine points of the dll bench | `make sensor` at tt (build/signoff/sensor.tt; the bench's own printout); dll bench hand runs, schematic | met at tt in that run; ss and ff not run |
| power ≤ 1.2 mW | 0.874 mW at tt, 30 C (0.853 at -20 C, 0.903 at 85 C), supply power from LOCKED to the first code; core 223-318 uW, rdll with its loads 240-424 uW over the corners | `make sensor` at tt (build/signoff/sensor.tt; the bench's own printout); core and dll benches, hand runs, schematic | met at tt in that run |
| dc_supply ≤ 1 LSB, ripple ≤ 2 LSB | ripple: 1 LSB at tt (the trim run's codes 278, then 278 and 279 with the 40 mV, 12.5 MHz square on the supply); dc_supply not run (ss and ff); the regulator misses its own budgets (line 0.52-1.29 mV against 0.5, step 4.39 mV against 0.6) | `make sensor` at tt (build/signoff/sensor.tt), vreg_line, vreg_step hand runs, schematic | ripple met at tt in that run; dc_supply open |
| dll_lock ≤ 19.5 ps | CI: nine of ten points met, fs -20 C 10000 (no LOCKED); hand runs: 6.4 (ss -20 C), 6.8 (ss 85 C), 11.5 (tt -20 C), 9.4 (tt 85 C), 16.2 (ff -20 C), 10.5 (ff 85 C), 11.3 (sf -20 C), 10.2 (sf 85 C), 16.7 (fs 85 C) ps after 54-85 cycles; fs -20 C no LOCKED in 1.0 us (the bench prints 10000 ps) | dll bench, hand runs (build/signoff/dll.corners), schematic | met at nine points, open at fs -20 C |
| vreg_stability ≥ 45° | 61.0° (tt), 60.8° (ss), 57.0° (ff), 59.4° (sf), 56.8° (fs), the worse of the light and heavy line | vreg bench, hand runs, schematic | met |
| core_resolution ≤ 1.5 C/LSB | 1.318 (tt), 1.286 (ss), 1.236 (ff) | core bench (core.toml), hand runs, schematic | met on the schematic; the row waits for the layout |
| error, model_agrees | — | model | open: the model is not built |
| ctrl_bench, ctrl_reset | 0 failures, 0 unknown outputs | ctrl bench (Icarus), logic | met |
| flow_route, flow_setup, flow_hold | 0 violations; +2.29 ns setup, +0.096 ns hold | flow (OpenROAD, ihp-sg13g2, slow/fast, 5% derate), hand run | met |

CI: `.ci/run` on a clean clone of commit 1908c4e (the commits after it change only the README, comments, the reasons in signoff/pending and the time cap of sensor_full, a bench that no row runs), with an empty HOME, on this machine beside one other simulation: passed in 2,835 s; the same on 53515c4 took 3,087 s. It printed SIGNOFF OPEN for sertel.toml (the model row, the sensor bench's rows cut at 10 minutes, dll_lock at fs -20 C: ten values from 6.4 ps to 10000, one outside the limit) and for core.toml (core_resolution waits for the layout); the faults ctrl_floor and vreg_cc_node were caught. The other figures above are hand runs.

## Simulation speed (R11, R17)

| quantity | value | how it was measured |
|---|---|---|
| whole-sensor netlist | 1,274 MOSFET instances (1,522 devices with m expanded), 86 cap_cmim instances, 4 kit resistors, 35 estimated wire loads; rdll 508, pi 398 (with R18's 64 kit inverters), core 184, cpath 116, tapmux 44, clkin 12, rcell 12 | benches/devices.py on the cells that signoff supplies (`make devices`) |
| time points and iterations | about 27 time points a simulated ns while only the clock and the DLL move (before EN), about 125 once EN is up (every block switches somewhere in each cycle); 3.4 Newton iterations a point | ngspice `rusage all` on 0-40 ns of the tt trim run's deck; the time vector of the tt trim run to 750 ns |
| cost of a simulated microsecond, tt, one thread | 0-40 ns: 94.7 s with `.options klu`, 99.6 s without (KLU 5% faster); 0-250 ns in 21 min and 250-500 ns in 33 min of CPU with six to eight other simulations on the machine: 84-132 min a simulated us once the whole sensor runs | hand runs of the tt trim run's deck (the first landing's blocks with the later rdll and paths) |
| one whole-sensor run | EN at 60 ns, DLL_RST about 40 ns later, lock 54-85 cycles after it (dll bench), trim search 4 decisions, a conversion 36 cycles: 1.1-1.3 us to the first code at tt (`make sensor`); wall time 1.14-1.34 us of simulated time in 111-151 min with 9-15 simulations sharing the 8 cores, about 95-115 min a simulated us | `make sensor` at tt (build/signoff/sensor.tt), run-folder file times |
| CI's total | 2,835 s (47 min) for `.ci/run` on a clean clone of commit 1908c4e, 3,087 s (51 min) on 53515c4: build, tests, signoff on sertel.toml (spec 2,481 s on 53515c4, with the dll bench's ten 1.0 us runs and the sensor bench cut at 10 minutes at each corner) and core.toml; the architecture's aim is 30 minutes, its bound 90 | the CI run's own wall-time line |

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
