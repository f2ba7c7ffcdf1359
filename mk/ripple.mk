# The ripple's worst phase from block benches (R21): `make ripple-phase` runs benches/ripple_phase.sp at tt 30 C
# with the 40 mV square and without it (two runs at once), then benches/ripple_phase.py takes the shift of the C-D
# delay edge by edge and prints it against the phase, with the worst phase and the phases 20 ns either side.
.PHONY: ripple-phase
RIPPLE_OUT := build/signoff/ripple_phase
ripple-phase: netlist
	signoff sim signoff/sertel.toml ripple_phase --corner tt --at dv=0,0.04 -j 2 --out $(RIPPLE_OUT)
	$(PYTHON) benches/ripple_phase.py $(RIPPLE_OUT)/spec/ripple_phase/tt_dv_0.04/run.log \
	  $(RIPPLE_OUT)/spec/ripple_phase/tt_dv_0.0/run.log | tee $(RIPPLE_OUT)/phase.txt

# The ripple row's worst case alone (benches/ripple.py at tt: a clean run and a run of restarts under the ripple)
.PHONY: ripple
ripple: netlist cosim layout
	signoff sim signoff/sertel.toml ripple --corner tt
