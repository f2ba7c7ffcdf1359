# SERTEL controller: co-simulation library, benches and OpenROAD flow (included by the top Makefile).
#   make cosim        build/cosim/sertel_cosim.so, the Verilator library that spice/ctrl.spice loads (d_cosim)
#   make ctrl-bench   self-checking bench around a behavioural model of the edges (Icarus): failures = N
#   make ctrl-reset   reset test (Icarus): unknown_outputs = N
#   make ctrl-check   both, in one command (the `ctrl` command bench)
#   make rtl-bad      short runs with bad inputs, printing what the controller did
#   make ctrl-spice   spice/ctrl.spice from the RTL (its trim bracket M_LO, M_HI and the wrapper's bit map)
#   make ctrl-test    pytest of the report readers, the bench commands, spice/ctrl.spice's ports and generation,
#                     the interpolator's segment map, the R12 bracket case (a whole-line bracket must fail the
#                     bench), R15 through d_cosim
#   make flow         the kit's stock OpenROAD flow on sertel_ctrl (flow/run_flow.sh): route and slack figures

CTRL_RTL    := rtl/sertel_ctrl.sv
COSIM_SRC   := rtl/sertel_ctrl.sv rtl/sertel_cosim.sv
COSIM_DIR   := build/cosim
CTRL_SIM    := build/ctrl
NGSPICE_BIN := $(shell command -v ngspice 2>/dev/null)
NGSPICE_SCRIPTS ?= $(abspath $(dir $(NGSPICE_BIN))../share/ngspice/scripts)
IVERILOG    ?= iverilog
VVP         ?= vvp
# Every Icarus run has a wall-clock limit: a hung simulation is a failure, never a pass.
CTRL_TIMEOUT ?= 300

.PHONY: cosim ctrl-bench ctrl-reset ctrl-check rtl-bad ctrl-test ctrl-spice flow

# ---- spice/ctrl.spice: generated, never edited by hand (rtl/README.md, "The trim bracket") ----
ctrl-spice:
	$(PYTHON) flow/ctrl_spice.py

# ---- Co-simulation library ----
# `ngspice vlnggen` runs Verilator and links the shim that d_cosim calls. The shim is taken from a build-local,
# patched copy of ngspice's own (rtl/vlnggen_wide_ports.patch: the stock one handles ports of 32 bits at most),
# found first through the sourcepath that build/cosim/.spiceinit sets. vlnggen names its output after a *.v
# argument; with *.sv sources it writes a library with an empty or default stem, renamed here.
cosim: $(COSIM_DIR)/sertel_cosim.so

$(COSIM_DIR)/sertel_cosim.so: $(COSIM_SRC) rtl/vlnggen_wide_ports.patch mk/ctrl.mk
	@test -n "$(NGSPICE_BIN)" || { echo "cosim: ngspice not found"; exit 1; }
	@test -f $(NGSPICE_SCRIPTS)/vlnggen -a -f $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp || \
	  { echo "cosim: vlnggen or its shim missing under $(NGSPICE_SCRIPTS)"; exit 1; }
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/shim
	cp -r $(NGSPICE_SCRIPTS)/src $(COSIM_DIR)/shim/src
	patch -s -d $(COSIM_DIR)/shim/src -p1 < rtl/vlnggen_wide_ports.patch
	printf 'set sourcepath = ( %s %s )\n' $(abspath $(COSIM_DIR)/shim) $(NGSPICE_SCRIPTS) > $(COSIM_DIR)/.spiceinit
	cd $(COSIM_DIR) && MAKEFLAGS= MAKELEVEL= ngspice vlnggen -- --top-module sertel_cosim $(abspath $(COSIM_SRC)) \
	  > vlnggen.log 2>&1 || true
	@! grep -q 'Ignoring source file\|Can not find' $(COSIM_DIR)/vlnggen.log && \
	  cat $(COSIM_DIR)/*_obj_dir/verilator_shim.d 2>/dev/null | \
	  grep -q '$(abspath $(COSIM_DIR))/shim/src/verilator_shim.cpp' || \
	  { echo "cosim: vlnggen did not compile the patched shim of build/cosim/shim"; cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	@so=$$(find $(COSIM_DIR) -maxdepth 1 -name '*.so' -size +1k); test "$$(echo "$$so" | grep -c .)" = 1 || \
	  { echo "cosim: vlnggen made no library (or several: $$so)"; cat $(COSIM_DIR)/vlnggen.log; exit 1; }; \
	  mv "$$so" $@
	@echo "cosim: built $@"

# ---- Benches (Icarus) ----
CTRL_TB := rtl/tb/sertel_edges.sv rtl/tb/tb_sertel_ctrl.sv

# A failed compile leaves no .vvp behind (never a stale bench run on old sources).
$(CTRL_SIM)/tb_sertel_ctrl.vvp: $(CTRL_RTL) $(CTRL_TB)
	@mkdir -p $(CTRL_SIM); rm -f $@
	$(IVERILOG) -g2012 -o $@ $(CTRL_RTL) $(CTRL_TB) 2>&1 | { grep -v 'sorry: constant selects' || true; }; \
	  test $${PIPESTATUS[0]} -eq 0 -a -s $@ || { rm -f $@; echo "iverilog failed"; exit 1; }

$(CTRL_SIM)/tb_ctrl_reset.vvp: $(CTRL_RTL) rtl/tb/tb_ctrl_reset.sv
	@mkdir -p $(CTRL_SIM); rm -f $@
	$(IVERILOG) -g2012 -o $@ $(CTRL_RTL) rtl/tb/tb_ctrl_reset.sv 2>&1 | { grep -v 'sorry: constant selects' || true; }; \
	  test $${PIPESTATUS[0]} -eq 0 -a -s $@ || { rm -f $@; echo "iverilog failed"; exit 1; }

# Each run keeps its log; the figure is taken from the log's last line of its kind, and a run that printed none
# (crash, time-out) fails here.
ctrl-bench: $(CTRL_SIM)/tb_sertel_ctrl.vvp
	@timeout $(CTRL_TIMEOUT) $(VVP) -n $< > $(CTRL_SIM)/ctrl_bench.log 2>&1; rc=$$?; \
	  grep -v '^failures = ' $(CTRL_SIM)/ctrl_bench.log | grep -v '\$$finish called'; \
	  line=$$(grep -E '^failures = [0-9]+$$' $(CTRL_SIM)/ctrl_bench.log | tail -1); \
	  if [ $$rc -ne 0 ] || [ -z "$$line" ]; then echo "ctrl-bench: simulation failed (exit $$rc)"; exit 1; fi; \
	  echo "$$line"

ctrl-reset: $(CTRL_SIM)/tb_ctrl_reset.vvp
	@timeout $(CTRL_TIMEOUT) $(VVP) -n $< > $(CTRL_SIM)/ctrl_reset.log 2>&1; rc=$$?; \
	  grep -v '^unknown_outputs = ' $(CTRL_SIM)/ctrl_reset.log | grep -v '\$$finish called'; \
	  line=$$(grep -E '^unknown_outputs = [0-9]+$$' $(CTRL_SIM)/ctrl_reset.log | tail -1); \
	  if [ $$rc -ne 0 ] || [ -z "$$line" ]; then echo "ctrl-reset: simulation failed (exit $$rc)"; exit 1; fi; \
	  echo "$$line"

# The `ctrl` command bench of signoff/sertel.toml: both figures from one command.
ctrl-check: ctrl-bench ctrl-reset

rtl-bad: $(CTRL_SIM)/tb_sertel_ctrl.vvp
	@timeout $(CTRL_TIMEOUT) $(VVP) -n $< +bad > $(CTRL_SIM)/rtl_bad.log 2>&1; rc=$$?; \
	  grep -v '\$$finish called' $(CTRL_SIM)/rtl_bad.log; \
	  grep -qE '^failures = 0$$' $(CTRL_SIM)/rtl_bad.log && [ $$rc -eq 0 ] || { echo "rtl-bad: failed"; exit 1; }

ctrl-test:
	$(PYTHON) -m pytest -q tests/test_ctrl_flow_report.py tests/test_ctrl_bench_cmd.py tests/test_ctrl_spice_ports.py \
	  tests/test_ctrl_spice_gen.py tests/test_ctrl_wmap.py tests/test_ctrl_trim_wrap.py tests/test_ctrl_cosim_r15.py

# ---- OpenROAD flow (build/flow/) ----
FLOW_HOME ?= /opt/orfs/flow
flow:
	PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) bash flow/run_flow.sh
