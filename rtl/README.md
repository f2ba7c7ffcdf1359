# SERTEL controller (`rtl/`)

`sertel_ctrl.sv` is the synthesisable controller of the SERTEL sensor: start, DLL lock detection, the trim search
of the sensing tap M, the floor search of the code N, the dither and the 16-code sums. It follows the SERTEL
architecture, sections "Controller", "Reference DLL start and lock" and "Top ports", and the design review R1,
R3, R7, R10, R12, R15, R18, R23 and R25. The Python model of the sensor follows the rules below exactly (R10).

| file | what |
|---|---|
| `sertel_ctrl.sv` | the controller (synthesised by `make flow`); its parameters `M_LO`, `M_HI` are the trim bracket |
| `sertel_cosim.sv` | co-simulation wrapper for ngspice's d_cosim: one input vector, one output vector; its header holds the bit map |
| `vlnggen_wide_ports.patch` | build-time patch of ngspice's Verilator shim for ports wider than 32 bits (see `make cosim`) |
| `tb/sertel_edges.sv` | behavioural model of the sensing and reference edges and of the DLL's gear flops (benches only) |
| `tb/tb_sertel_ctrl.sv` | self-checking bench (`make ctrl-bench`, `failures = N`; `make rtl-bad`) |
| `tb/tb_ctrl_reset.sv` | Icarus reset test (`make ctrl-reset`, `unknown_outputs = N`) |
| `../flow/ctrl_spice.py` | writes `spice/ctrl.spice` from the bracket and the wrapper's bit map (`make ctrl-spice`) |

`spice/ctrl.spice` is the block as ngspice sees it, generated from the RTL (never edited by hand): `.subckt ctrl`
with analog ports, adc_bridge on every input (threshold vdd/2), the d_cosim instance loading
`$ROOT/build/cosim/sertel_cosim.so` with the wrapper's whole vectors, and dac_bridge (0 to vdd, 100 ps edges) only
where an analog block reads the line (R18, R23): the IP's own outputs (CODE, CODE_VALID, AVG, AVG_VALID, M, NC,
LOCKED, LOCK_FAIL: the radio reads them), VREG_EN, DLL_RST, the true selects SE, SO, W, DTHB (the C path reads
only DTHB) and MS on the bracket's taps only (the sensing mux has no others). The analog blocks make every
complement from the true select with their own kit gates on VDD: no SEB, SOB, WB, MSB or DTH leaves the
controller. MS outside the bracket stays on digital nodes inside the subcircuit. Port list, in order: `CLK RST_N EN TRIM M_IN0-4 NC_IN0-12 LOAD
EARLY BBPD WIN FINE VREG_EN DLL_RST SE0-8 SO0-7 W0-9 MS6-11 DTHB0-1 CODE0-8 CODE_VALID AVG0-12 AVG_VALID M0-4
NC0-12 LOCKED LOCK_FAIL` (MS follows the bracket). The controller's outputs change 100 ps after the CLK crossing
(d_cosim delay). `make ctrl-test` checks that the committed file is what the RTL gives.

## The trim bracket: where to change it

`M_LO` and `M_HI`, the two parameters at the top of `sertel_ctrl.sv` (today 6 and 11), are the only place.
They must be the taps that lie within T/2 of the reference at N = 307 at every corner (the sensing line's designer
sets them from the core's corner runs, and checks them again on the extracted core: R12, R16). After a change:
`make ctrl-spice` (rewrites spice/ctrl.spice: the MS ports follow), then `make cosim`, `make ctrl-check`,
`make flow`; the integrator adapts the top's `XCTRL` line and the sensor bench's MS reading to the new port list.
The benches read the bracket from the instance (`dut.M_LO`, `dut.M_HI`); nothing else holds a copy.

## Ports

Inputs: `CLK` (100 MHz bench clock), `RST_N` (asynchronous), `EN`, `TRIM`, `M_IN[4:0]`, `NC_IN[12:0]`, `LOAD`,
`EARLY` (bbpd_m), `BBPD`, `WIN`, `FINE` (the DLL's gear flops). Outputs: `VREG_EN`, `DLL_RST`, `SE[8:0]`,
`SO[7:0]`, `W[9:0]`, `MS[24:1]`, `DTHB[1:0]` (the dither's complement: DTH = ~DTHB), `CODE[8:0]`, `CODE_VALID`,
`AVG[12:0]`, `AVG_VALID`, `M[4:0]`, `NC[12:0]`, `LOCKED`, `LOCK_FAIL`.
Every output comes straight from its own flip-flop, except `MS` outside the bracket, which is 0 at all times (the
sensing mux has no such tap) and is not a port of `.subckt ctrl`.

## Clocking

- Everything runs on the rising edge of CLK. A "cycle" is one CLK period (10 ns).
- `RST_N` low clears every register at once (asynchronously); its release reaches the logic through two
  flip-flops, which release the registers just after the second rising edge after `RST_N` rises: the controller
  acts from the third. With the whole-sensor deck's timing (CLK rising at 0, 10, 20 ns ..., RST_N up at 5.1 ns)
  the edges at 10 and 20 ns are held and the 30 ns edge is the first that acts, so a LOAD must be high at an edge
  from 30 ns on (the deck's 38-52 ns pulse is taken at 40 ns; a pulse over the 10 ns edge only is lost: R15).
- `EN`, `TRIM`, `LOAD`, `M_IN`, `NC_IN` come from the radio's logic on CLK and are taken as they are at a rising
  edge (no synchroniser).
- `EARLY`, `BBPD`, `WIN`, `FINE` are asynchronous to CLK. `BBPD`, `WIN`, `FINE` pass two flip-flops: "reads X"
  means the value at the second, i.e. the input as it was just before the second-to-last rising edge. `EARLY`
  already leaves bbpd_m's own flip-flop (clocked by D) and passes one, `early_s1`: a decision reads EARLY as it was
  just before the rising edge one period before the decision's edge.
- Resolution of `early_s1`: one CLK period (10 ns) less the decision logic's delay. The flow's worst path from
  `early_s1` (slow corner, 1.08 V, 125 C, 5% derate) arrives 5.8 ns after CLK with 3.9 ns of setup slack:
  t_r >= 3.9 ns. MTBF = exp(t_r / tau) / (T_w f_CLK f_EARLY); a kit flop's tau is tens of ps: at tau = 50 ps,
  T_w = 20 ps and f_CLK = f_EARLY = 100 MHz, above 1e28 s; even with every change of EARLY inside the window
  (a D edge at a CLK edge, every cycle), exp(t_r / tau) / f_CLK is above 1e25 s. Where EARLY changes at the
  sampling edge, both of its values answer a D edge launched after the selects changed (below).

## Codes and selects

- Code N = 32 n + k, n = 0..15 (DLL tap), k = 0..31 (interpolator step). The reference edge at N lies N LSB
  (19.53 ps) after its position at N = 0.
- n even: `SE[n/2]` = 1 (TAP n through the even mux) and `SO[n/2]` = 1 (TAP n+1 through the odd mux).
  n odd: `SO[(n-1)/2]` = 1 (TAP n) and `SE[(n+1)/2]` = 1 (TAP n+1). Exactly one SE and one SO bit is 1.
- Interpolator: 10 segments of a 32-unit whole. `W[0]`..`W[6]` are units of weight 4, `W[7]` and `W[8]` of
  weight 1, `W[9]` of weight 2; a segment takes the odd mux's edge when its bit is 1 (the interpolator makes the
  complements). The weight on the odd side is c = k for n even and 32 - k for n odd (0..32): TAP n+1 weighs k/32.
  With a = min(c >> 2, 7) and b = c - 4a (0..3, 4 only at c = 32): `W[i]` = (i < a) for i = 0..6, and b = 0: none
  of `W[9:7]`, 1: `W[7]`, 2: `W[7]`, `W[8]`, 3: `W[7]`, `W[9]`, 4: `W[7]`, `W[8]`, `W[9]`.
  So 4 popcount(W[6:0]) + W[7] + W[8] + 2 W[9] = c for every code (c = 0: 0; 1: W7; 4: W0; 5: W0 W7; 31: W0-6 W7
  W9; 32: all ten).
- `MS[m]` = 1 selects the sensing line's tap m (m = M_LO..M_HI, the only taps the sensing mux has), one-hot; all
  zero selects none.
- The dither step DTH = 0..3 (on the port as `DTHB` = ~DTH) delays the sensing edge by 0, 1/4, 1/2, 3/4 LSB.
- Outside a search (EN low, DLL reset, acquisition, VREG's hold, LOCK_FAIL, idle) the selects rest at N = 0 (`SE[0]`,
  `SO[0]`, `W` = 0), `MS` = 0 and `DTH` = 0.

## One decision: 3 cycles

At a rising edge E0 the controller sets a trial (N, or M with N = 307) on its outputs. The edges launched by E0+1
are the first that pass the new selects whole ("wait one cycle"); bbpd_m's flop answers at that D edge, `early_s1`
takes EARLY at E0+2, and the decision is taken at E0+3 on `early_s1`, where the next trial is set. So trials change
every 3 cycles, and the answer read is the EARLY that followed the D edge launched by E0+1 (or, for a reference edge
later than one period, the one launched by E0, which passes the multiplexers well after the selects changed).

Timing of a code: `CODE` and `CODE_VALID` rise at the 9th decision's edge E (100 ps after it in d_cosim). The
EARLY read there was sampled at E - 1 period: the reference edge that set the last decision's EARLY is the last D
edge before E - 10 ns (a whole-sensor bench looks back 10 ns from CODE_VALID's edge, not 20 ns as with the former
4-cycle decision).

EARLY = 1 means the sensing edge C precedes the reference edge D.

## Conversion (floor search): 27 cycles a code

- 9 decisions, most significant bit first, starting at N = 256 (n = 8, k = 0): 4 decisions on n (with k = 0),
  then 5 on k. A trial sets its bit on top of the bits kept so far; the bit is kept when EARLY reads 0 (the
  reference edge precedes the sensing edge) and dropped when EARLY reads 1.
- The result is the largest N in 0..511 whose reference edge precedes the sensing edge (0 if none does, 511 if
  all do), when the edges lie within half a period of each other.
- At the 9th decision's edge: `CODE` = the result with `CODE_VALID` = 1 for one cycle, and the next conversion's
  first trial (N = 256) is set at the same edge: conversions run back to back, one code every 27 cycles.
  `CODE` keeps its value until the next code.

## Dither and sums

- Codes are counted in groups of 16 from the start of each search (below). In a group, codes 1-4 use DTH = 0,
  5-8 DTH = 1, 9-12 DTH = 2, 13-16 DTH = 3. The same sequence is used at trim and in use. DTH changes at the
  edge that ends a code, so each conversion sees one DTH from its first trial to its last.
- At the 16th code of a group: `AVG` = the sum of its 16 codes (N with 4 fraction bits, 0..8176) and
  `AVG_VALID` = 1 for one cycle, with that code's `CODE_VALID`. `AVG` keeps its value until the next sum.

## Start and lock

- `VREG_EN` follows `EN` one edge later.
- At the first edge with EN high: `DLL_RST` = 1 for 4 cycles.
- The lock detector then ignores the DLL's flags for 4 cycles (it is held clear), and from the 4th edge after
  DLL_RST fell it counts, at every edge, whether BBPD read differs from BBPD read one edge earlier (an
  alternation). The last 16 such samples are kept; the history is cleared at any edge where FINE or WIN reads 0.
  `LOCKED` rises at the edge where the history holds 4 alternations (4 alternations of BBPD in FINE within
  16 cycles, WIN = 1 throughout).
- While locked, an edge where WIN reads 0 drops `LOCKED` and restarts the DLL: DLL_RST again for 4 cycles, then
  the same lock detection.
- `LOCK_FAIL` rises 512 cycles after DLL_RST rose (the first edge with EN high, or the last restart) if LOCKED
  has not risen by then. LOCK_FAIL then stays high and the controller does nothing more (no DLL_RST, no search,
  no code) until EN falls. A DLL that gives no edges at all freezes its flags: no lock, LOCK_FAIL after 512
  cycles, no CODE_VALID.
- `CODE_VALID` and `AVG_VALID` come only while LOCKED.

## VREG's hold

The sensing line runs on VREG, which needs up to several hundred ns from VREG_EN to settle (the vreg_start bench,
row vreg_ready), while the DLL, whose lock is to the clock's period, may lock earlier. So no search runs before
`VREG_HOLD` cycles (a localparam of `sertel_ctrl.sv`) have passed since VREG_EN rose: at the first edge with EN
high a counter starts, and a search may run only at edges where it has reached VREG_HOLD and the controller is
locked. Until then the selects rest as outside a search, LOCKED may already be high, no code comes, and a LOAD
or a change of TRIM is only remembered. The counter is cleared by EN low and RST_N only, so a restart of the DLL
(WIN lost) does not hold the search again.

## Searches

A search starts at the first edge where it may run (the lock found after the hold, or the hold's end while
locked), at an edge where TRIM differs from the TRIM of the running search, and at an edge where a LOAD is accepted
while a search runs. Starting a search drops any conversion or trim in progress and starts a new group of 16
(DTH = 0); the lock is kept.

### Trim (TRIM = 1)

- The reference is set to N = 307 (n = 9, k = 19), DTH = 0.
- The trim tries only the taps of the bracket [M_LO, M_HI] (today 6..11), the taps that lie within T/2 of
  that reference at every corner (R12): bbpd_m orders two edges only modulo T, so a tap more than T/2 after the
  reference would read as preceding it and the search would land a period off. Within the bracket the answer is
  monotonic in M.
- M_C is the largest M in [M_LO, M_HI] whose sensing edge precedes the reference (EARLY = 1 keeps it). Bisection
  on a bracket: lo = M_LO - 1 (precedes, or no tap), hi = M_HI + 1 (does not, or past the bracket); trial
  M = (lo + hi) / 2 rounded down, first M = (M_LO + M_HI) / 2 (8), inside the bracket, as is every later trial;
  EARLY reading 1 sets lo = M, else hi = M; the search ends when hi = lo + 1, after ceil(log2(M_HI - M_LO + 2))
  decisions or one fewer (2 or 3 decisions, 6 or 9 cycles, for 6..11; at most 5 decisions, 15 cycles, for any
  bracket inside 1..24); M_C = lo.
- The bracket's ends: every tap of the bracket precedes the reference (a fast line): M_C = M_HI, a valid tap, and
  the trim goes on as below. No tap of the bracket precedes it (lo stays M_LO - 1: the sensing line too slow, or
  no sensing edge): the trim has failed. At that edge `M` = 0 and `NC` = 0 are stored, and the controller idles
  (no code) until a new search starts. M = 0 reads as "not trimmed", the same as after RST_N.
- Otherwise conversions with MS = M_C run back to back from that edge; the first CODE_VALID is the first single
  code (9 + 27 = 36 cycles after the search's start at most for 6..11; 15 + 27 for any bracket). At the 16th
  code `M` = M_C and `NC` = the 16-code sum are stored together, with `AVG` = the same sum and `AVG_VALID`.
  M and NC do not change before then.
- After the store, conversions go on with that M exactly as in measurement (new groups, AVG every 16 codes),
  storing nothing more, until a new search starts.

### Measurement (TRIM = 0)

- The tap is the stored `M` (from a trim or from LOAD). Conversions run back to back with MS = M, DTH stepped
  every 4 codes, and AVG with AVG_VALID every 16 codes.
- With M = 0 (after RST_N, or after a failed trim) there is no tap: the controller idles, no code, until a LOAD
  or a trim gives one.

## Storage and bad input

- Only RST_N clears `M` and `NC` (to 0). EN low does not touch them.
- EN low, at the next edge: VREG_EN = 0, DLL_RST = 0, LOCKED = 0, LOCK_FAIL = 0; the search, the lock detector
  and the group sum are dropped. `CODE` and `AVG` keep their last values (their strobes say when they are new).
  EN high again starts from the beginning (DLL_RST for 4 cycles, lock, a new search, a new group): an EN that
  falls in the middle of a conversion gives a clean restart and no code from the interrupted conversion.
- `LOAD` is taken on its rising edge (LOAD = 1 at an edge after 0 at the edge before), with EN low or high, from
  the third edge after RST_N rises (Clocking). If `M_IN` is in [M_LO, M_HI], `M` = M_IN and `NC` = NC_IN at that
  edge, and while locked the search restarts (a trim then in progress starts over; LOAD wins over a trim store at
  the same edge).
  **`M_IN` outside [M_LO, M_HI] (0, a tap the sensing mux does not have, or above 24) is refused whole: M and NC
  keep their values, and nothing restarts.** There is no flag for a refused load; the radio reads M back.
- Shown by `make rtl-bad` (dead DLL, EN dropped mid-conversion, M_IN = 0, 25, 31, M_LO - 1, M_HI + 1 and 24 with
  EN low, 0, 30, M_LO - 1 and M_HI + 1 with EN high, a trim with no sensing edge, measuring with M = 0).

## Benches

- `make ctrl-bench`: the self-checking bench, 4 fixed seeds on the real sensing cell: three draws of 0.50-0.80 ns
  (ff to ss at 1.14 V; 0.6 ns at tt), and the first cut's cell at ss, 0.92 ns, which wrapped a period in R12;
  alpha 0.86-0.94, 1% cell mismatch, 3 ps tap errors, the paths' fixed delays (TAP0 1.01 ns after CLK; the C
  path's own level shifters, tap buffer and mux 0.55 ns at tt). Every code is compared with the floor computed
  from the model's delays at its temperature (-20, 30, 85 C) and dither; the lock, restart, LOCK_FAIL and VREG
  hold timing cycle by cycle with the bench's own reference of the rules above (with a DLL that locks 23 cycles
  after EN, before the hold ends, and a LOAD and TRIM raised during the hold); M_C (the largest tap of the bracket whose
  edge precedes the reference in true time, not modulo T), every trim trial inside the bracket and within T/2
  of the reference, the bracket's two ends, NC, AVG, the dither sequence, the code latency (3 cycles a decision),
  the interpolator's segments on every cycle and for all 64 values of N[5:0], the whole-sensor deck's RST_N, LOAD
  and EN timing (R15), LOAD with EN low and high, the EN off-on case, lock on the DLL's FINE limit cycle (below) and
  the storage rules as listed in the bench's header. Prints `failures = N`. `+wrap` runs the R12 case alone;
  `+lockstudy` prints lock times over a sweep of limit cycles.
- Lock on a limit cycle. The rule counts alternations of BBPD, so it needs runs of one BBPD value of about 4
  cycles or less: random runs of 1 to 4 cycles lock within 21 cycles of FINE (checked at four TAP0 phases
  against CLK). A noiseless bang-bang limit cycle has runs of 2L + 1 cycles for a pump latency of L cycles:
  runs of 5 still lock (the window that starts at a change holds 4), runs of 6 or more (L of 3 or more: a
  peak-to-peak swing of 7 FINE steps or more) never give 4 alternations in 16 cycles: LOCK_FAIL.
  Cycle-to-cycle spread adds alternations near T; it can also lock before FINE's walk back over COARSE's
  overshoot has ended (about one LSB from T). The transistor DLL's FINE regime (dll bench, tt, -20 and 85 C) has
  runs of 6-17 cycles between clusters of short ones: the rule fired once at -20 C and not at 85 C (open; the
  controller's failure notes, item 12).
- `make ctrl-reset`: Icarus, four-state: `unknown_outputs = N`, output bits X or Z after RST_N.
- `make ctrl-check`: both, the `ctrl` command bench of signoff/sertel.toml.
- `tests/faults/ctrl_floor.patch`: a planted slip (the floor keeps a bit on the wrong EARLY polarity) that the
  bench catches (`failures > 0` when applied to a copy); `tests/faults/ctrl_no_hold.patch`: the search gated by
  the lock alone, without VREG's hold, which the bench's early-lock case catches.
- `tests/test_ctrl_wmap.py`: the segment map, known answers and the weighted sum for every code.
- `tests/test_ctrl_trim_wrap.py`: the bench run on the R12 case with the whole line as the bracket (first trial
  12, as in the first cut) must fail; `tests/test_ctrl_cosim_r15.py`: the deck's LOAD timing through ngspice's
  d_cosim and the generated spice/ctrl.spice.
