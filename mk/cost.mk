# The cost map of a whole-sensor run (benches/costmap.py): time points and CPU a simulated ns over one window after
# DLL_RST, for the DLL alone, with tapmux, with pi, and the whole sensor (tt, four runs at once).
.PHONY: cost-map

cost-map: netlist cosim
	signoff sim signoff/sertel.toml costmap --corner tt --out build/signoff/cost
