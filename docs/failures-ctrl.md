# Controller: design failures met (cause, fix)

1. **Co-simulation library did not compile.** Cause: ngspice 45's Verilator shim (`verilator_shim.cpp`, linked by
   `ngspice vlnggen`) reads and writes port bits with `1 << i` on an int and declares `VL_DATA` with four
   arguments; Verilator declares the wrapper's 196-bit output vector as `VL_OUTW(&dout,195,0,7)` (five
   arguments), so the shim stopped with "macro VL_DATA passed 5 arguments", and a 33-64-bit port would have read
   wrong bits. Fix: `make cosim` copies the shim into build/cosim/shim, applies `rtl/vlnggen_wide_ports.patch`
   (bit accessors for every width, a variadic `VL_DATA`) and puts that copy first on vlnggen's sourcepath; the
   installed ngspice is not touched. The make rule fails if vlnggen took any other shim.
2. **vlnggen wrote `.so`.** Cause: vlnggen names its library after an argument ending in `.v`; with `.sv`
   sources the stem is empty. Fix: `make cosim` renames the one library it finds to `sertel_cosim.so`.
3. **Bench: back-to-back LOADs were one long pulse.** Cause: the bench raised LOAD for the next value in the
   cycle it lowered it, so the controller (which takes LOAD on its rising edge, by design) saw one load. Fix: the
   bench's `load` task holds LOAD low for a cycle after each pulse.
4. **Bench: codes one or two LSB low at tap boundaries (287 for 288).** Cause: the edge model released the
   reference edge only after the later multiplexer edge had arrived, with an output delay (0.55 ns) shorter than
   a tap spacing (0.625 ns), so at n odd with k = 0 the edge came late. The controller was right. Fix: the model's
   shaper, interpolator and buffer delay is 1.2 ns, longer than a tap spacing, as the circuit's slow interpolator
   edges (at least two tap spacings) make it.
5. **Bench: TRIM raised while measuring was tracked as a measurement.** Cause: the bench noted the new search
   before it changed TRIM. Fix: it changes TRIM first.
6. **`cell` as a variable name.** Cause: `cell` is a Verilog keyword (configurations); Icarus stopped with a
   syntax error. Fix: renamed `lcell`.
7. **ngspice 45 crashed on one deck title.** A scratch deck titled "ctrl co-simulation through lock and one
   conversion (EARLY held low: every trial bit kept, CODE = 511)" ended in a segmentation fault before any
   output; shorter titles with the same characters ran. Cause not found; the deck was retitled.
