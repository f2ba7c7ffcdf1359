# SERTEL D path after the taps (tapmux, pi) and C path (cpath): their benches (included by the top Makefile).
#   make pi          benches/pi.sp at tt: interpolator INL and DNL over 33 steps behind the locked DLL (R6)
#   make pi-corners  the same at tt, ss and ff (the three-corner record of R6; one run after the other)
#   make pi-mismatch the same at tt with three fixed-seed mismatch draws, two at a time
#   make dither      benches/dither.sp at tt: the C path's four dither steps (R7)
#   make paths       benches/paths.sp at tt, at -20, 30 and 85 C: C against D path offset at code 0 (R4, R13)
# PATHS_CONFIG names the signoff configuration that holds the three benches.
PATHS_CONFIG ?= signoff/sertel.toml

.PHONY: pi pi-corners pi-mismatch dither paths

pi: netlist
	signoff sim $(PATHS_CONFIG) pi --corner tt

pi-corners: netlist
	@for c in tt ss ff; do echo "== pi at $$c"; signoff sim $(PATHS_CONFIG) pi --corner $$c || exit 1; done

pi-mismatch: netlist
	signoff sim $(PATHS_CONFIG) pi --corner tt --samples 3 -j 2 --out build/signoff/pi.mismatch

dither: netlist
	signoff sim $(PATHS_CONFIG) dither --corner tt

paths: netlist
	signoff sim $(PATHS_CONFIG) paths --corner tt --at temp=-20,30,85
