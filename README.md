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

RESULTS_TABLE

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
