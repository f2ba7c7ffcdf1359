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
               │          bbpd_r / win / gear flops (TAP0 domain), FAST/COARSE/FINE pump, cmim filter VSS|VDD        │
               └─► core (drawn later): lvl_dn ─► 24 cmim-loaded inverter pairs ─► 24:1 mux (M) ─► lvl_up ─► cpath: ▼
                   vreg: VREF ─► cascoded gain stage + PMOS pass ─► VREG        mux leaf, shaper, pi_rep, dither, obuf ─ C ─► bbpd_m ─► EARLY
 ctrl (SystemVerilog, co-simulated through d_cosim + Verilator): start, lock detect, trim search of M, floor search of (n,k), dither, 16-code sums
```

## Results

The figures below come from the runs named beside them; "schematic" means the blocks' xschem/SPICE netlists with
estimated wire loads, simulated in ngspice 45 with the kit's PSP models. Nothing here is extracted yet.

| row (limit) | figure | from | state |
|---|---|---|---|
| function_tt: error at -20/85 C from single codes ≤ 4 C, tt | not measured in CI | sensor bench, schematic | open: cut at its 12-minute limit (simulation speed, below) |
| function: residual at bbpd_m ≤ 1 LSB | not measured in CI | sensor bench, schematic | open: same |
| resolution ≤ 1.5 C/LSB | not measured in CI; the core alone gives 1.80 C/LSB at tt (5.18/5.73/6.34 ns at -20/30/85 C, tap 6) | core bench, tt, schematic | open: the long-channel sensing cell (0.79 ns) is slower than the plan's 340 ps |
| first_code ≤ 3 us | not measured in CI; the DLL alone locks in 0.85-1.35 us from reset over the corners | dll bench in the CI run, schematic | open (sensor bench cut) |
| dll_lock ≤ 19.5 ps | met at tt (12 ps at -20 C, 7 at 85 C), ff (6, 12) and sf -20 C (10); missed at sf 85 C (38 ps) and ss 85 C (75 ps); no operating point at ss -20 C | dll bench in the CI run on a clean clone (build/signoff/sertel/spec/dll), schematic | open |
| vreg_stability ≥ 45° | 60.6° (sf) to 64.0° (fs), worst of the idle and running line; 62.3° at tt | vreg bench, five corners, schematic (`signoff sim signoff/sertel.toml vreg`) | met |
| core_resolution ≤ 1.5 C/LSB | 1.80 (tt), 2.42 (ss), 1.69 (ff) C/LSB at the trimmed tap | core bench (core.toml), schematic | open: missed, and no layout yet |
| error, model_agrees | — | model | open: the model is not built |
| ctrl_bench, ctrl_reset | 0 failures, 0 unknown outputs | ctrl bench (Icarus), logic | met |
| flow_route, flow_setup, flow_hold | 0 violations; +2.08 ns setup, +0.094 ns hold | flow (OpenROAD, ihp-sg13g2, slow/fast, 5% derate) | met |


## Simulation speed (R11)

The architecture budgets 1.5 min of one thread per simulated microsecond of the whole sensor, so that about 30
whole-sensor runs fit a 30-minute CI on 8 cores. The first cut misses that budget by a factor of about 30:

| quantity | value | how it was measured |
|---|---|---|
| whole-sensor netlist | 1,102 MOSFET instances (1,350 devices with m expanded), 88 cap_cmim instances, 3 kit resistors, 25 estimated wire loads, 223 XSPICE bridges and the co-simulated controller | `make devices` on the netlist of the tt trim run (build/signoff/sertel.sim.sensor_full) |
| cost of a simulated microsecond, tt, one thread | about 41 min on an idle core (the first 100 ns of a trim run: 244 s); about 90 min with the machine loaded (500 ns of the recorded trim run in 46 min of CPU) | a scratch probe of the trim run's deck, and the `make sensor` run |
| where the time goes | 6.9 ms per Newton iteration, of which 5.3 ms evaluate the PSP MOSFETs (about 4.8 us each) and 1.6 ms the controller's bridges; 4.2 iterations per accepted point; about 31 accepted points per ns, since some of about 250 nodes is switching at almost every instant of a 10 ns cycle | ngspice `rusage all` on 40 ns of the trim run, with and without the controller |
| one whole-sensor run | about 1.6 us to the first code in trim (DLL lock 1.0-1.1 us from reset, 20 cycles of tap search, 36 of conversion), so 65-150 min of CPU | dll bench and the controller's timing |
| CI total on this machine | 4,373 s (72.9 min wall, 219.6 min of CPU) on 8 cores, of which 66 min in signoff's run of sertel.toml (the ten dll runs and the cut whole-sensor benches) | `.ci/run` on a clean clone of this landing, with other work niced in the background; verdicts SIGNOFF OPEN for both configurations |

Consequences, stated plainly: the whole-sensor benches (sensor, supply, ripple) are held to the budget with a
12-minute limit a command (36 minutes with signoff's default patience of 3) and are cut by it at every corner, so their rows stand open on signoff/pending; the
typical run of `make sensor` (no limit) is the only whole-sensor evidence, and it did not reach its first code
within this session's time. The fix, in order of gain: a DLL that locks in about 60 cycles instead of about 100
(COARSE at the top of its 30-80 ps band), fewer evaluated devices (the eight kit flops are 272 of the 1,102
MOSFETs; the interpolator's units 256), no bridges on the controller's 32 observation outputs (AVG, NC, M), and a
whole-sensor bench that runs its three temperatures from one trim in parallel.

## Commands

    make sensor     # the main job: trim at 30 C, then single codes at -20 and 85 C, whole sensor at typical
    make test       # what CI runs: the project's tests, signoff on every configuration, the pending list

`make sensor` prints the trimmed tap, the three codes, the temperature error, the first-code time, the residual at
the phase detector, the power and the resolution. Other targets: `make netlist` (xschem leaf cells),
`make cosim` (the controller's Verilator library for d_cosim), `make dll`, `make ctrl-check`, `make flow`,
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
    docs/     review table, failure notes
