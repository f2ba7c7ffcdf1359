# SERTEL: build, simulate and check.  `make sensor` runs the whole sensor at typical; `make test` is what CI runs.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCH := $(wildcard cells/*.sch)
NET := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all netlist cosim sensor test clean
-include mk/*.mk
all: netlist cosim

# Leaf cells: xschem schematics netlisted as subcircuits (the top of each file becomes .subckt).
netlist: $(NET)
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ && grep -qi '^\.subckt $*\b' $@ || { echo "xschem did not netlist $<"; cat build/xschem/$*.log; rm -f $@; exit 1; }

clean:
	rm -rf build

# The main job: trim at 30 C, then single codes at -20 and 85 C, whole sensor on transistors at typical.
sensor: netlist cosim
	signoff sim signoff/sertel.toml sensor_full --corner tt

# Device count of the whole-sensor netlist: the leaf cells, the blocks above them, the top and the kit's cells.
devices: netlist
	$(PYTHON) benches/devices.py sertel build/xschem/*.spice spice/clkin.spice spice/rdll.spice spice/tapmux.spice \
	  spice/pi.spice spice/rcell.spice spice/core.spice spice/cpath.spice spice/ctrl.spice spice/sertel.spice \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# What CI runs: the project's own tests, then signoff on both configurations, then the pending list. core.toml
# (whose bench reads the GDS that `layout` builds) runs beside sertel.toml at the lowest priority: its runs take the
# cores that sertel.toml leaves idle once the first wave of dll runs ends. Its report follows sertel.toml's.
test: netlist cosim layout
	$(PYTHON) -m pytest -q tests
	@status=0; nice -n 19 signoff run signoff/core.toml >build/signoff-core.log 2>&1 & core=$$!; \
	  echo "== signoff run signoff/sertel.toml"; signoff run signoff/sertel.toml || status=1; \
	  wait $$core || status=1; echo "== signoff run signoff/core.toml"; cat build/signoff-core.log; \
	  echo "== signoff/pending: rows not yet met and parts not yet built"; cat signoff/pending; exit $$status
