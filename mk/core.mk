# The core: alpha over the five corners, and the committed alpha constant (model/alpha.json).
#   make alpha-corners   the core bench (benches/core.py: trimmed tap at 30 C, delays at -20, 30, 85 C) at
#                        tt ss ff sf fs; prints alpha per corner and the spread (the architecture's budget: +-3%)
#   make alpha-json      refits the committed alpha on codes at tt (core bench delays plus the paths bench's offset
#                        at code 0, -20/30/85 C; the paths runs take 25-30 min) and rewrites model/alpha.json
# Each corner is one `signoff sim` of the core bench (three runs of 0.7-0.8 us, 10-15 minutes a corner, one ngspice
# at a time; each corner has its own run folder build/alpha/sim.C, so `make -j2 alpha-corners` runs two at once).
# tt, ss and ff are the core's own configuration (signoff/core.toml: the core_resolution row's corners); sf and fs
# come from a configuration generated from the locked corners of signoff/sertel.limits.toml, with the core as the
# only cell and the same bench and simulator options. Results go to build/alpha/.
ALPHA_DIR := build/alpha
ALPHA_CORNERS := tt ss ff sf fs
ALPHA_CFG := $(ALPHA_DIR)/alpha.toml

.PHONY: alpha-corners alpha-json
$(ALPHA_CFG): mk/core.mk
	@mkdir -p $(ALPHA_DIR)
	@printf '%s\n' 'include = "signoff/sertel.limits.toml"' 'name = "alpha"' '[library]' 'cells = ["core"]' \
	  'schematic = "spice/{cell}.spice"' '[spice]' 'options = "method=gear reltol=1e-4 trtol=1"' 'init = ["set num_threads=1"]' \
	  '[[bench]]' 'name = "core"' 'command = "python3 benches/core.py"' 'cell = ["core"]' > $@

ALPHA_CFG_OF = $(if $(filter tt ss ff,$(1)),signoff/core.toml,$(ALPHA_CFG))
$(ALPHA_DIR)/%.txt: $(ALPHA_CFG) $(NET) spice/core.spice benches/core.py
	signoff sim $(call ALPHA_CFG_OF,$*) core --corner $* --out $(ALPHA_DIR)/sim.$* > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@grep -q '^core $*: .*resolution_c_per_lsb=' $@.tmp || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

alpha-corners: $(foreach c,$(ALPHA_CORNERS),$(ALPHA_DIR)/$(c).txt)
	$(PYTHON) model/fit_alpha.py --spread $^

# the paths bench at tt, -20, 30 and 85 C: the C path's offset at code 0, which the fit adds to the core's delay
$(ALPHA_DIR)/paths.txt: $(NET) benches/paths.sp
	@mkdir -p $(ALPHA_DIR)
	signoff sim signoff/sertel.toml paths --corner tt --at temp=-20,30,85 --out $(ALPHA_DIR)/sim.paths > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

alpha-json: | $(ALPHA_DIR)/tt.txt $(ALPHA_DIR)/paths.txt
	$(PYTHON) model/fit_alpha.py --write model/alpha.json $(ALPHA_DIR)/tt.txt $(ALPHA_DIR)/paths.txt
