# The core: alpha over the five corners, and the committed alpha constant (model/alpha.json).
#   make alpha-corners   the core bench (benches/core.py: trimmed tap at 30 C, delays at -20, 30, 85 C) at
#                        tt ss ff sf fs; prints alpha per corner and the spread (the architecture's budget: +-3%)
#   make alpha-json      refits the committed alpha from the tt run and rewrites model/alpha.json
# Each corner is one `signoff sim` of the core bench (about 3 minutes each, one ngspice at a time); results go to
# build/alpha/. The configuration is generated from signoff/sertel.toml's corners (its limits file), with the core
# as the only cell.
ALPHA_DIR := build/alpha
ALPHA_CORNERS := tt ss ff sf fs
ALPHA_CFG := $(ALPHA_DIR)/alpha.toml

.PHONY: alpha-corners alpha-json
$(ALPHA_CFG): mk/core.mk
	@mkdir -p $(ALPHA_DIR)
	@printf '%s\n' 'include = "signoff/sertel.limits.toml"' 'name = "alpha"' '[library]' 'cells = ["core"]' \
	  'schematic = "spice/{cell}.spice"' '[spice]' 'options = "method=gear reltol=1e-4"' 'init = ["set num_threads=1"]' \
	  '[[bench]]' 'name = "core"' 'command = "python3 benches/core.py"' 'cell = ["core"]' > $@

$(ALPHA_DIR)/%.txt: $(ALPHA_CFG) netlist spice/core.spice benches/core.py
	signoff sim $(ALPHA_CFG) core --corner $* > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	@grep -q '^core $*: .*resolution_c_per_lsb=' $@.tmp || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@

alpha-corners: $(foreach c,$(ALPHA_CORNERS),$(ALPHA_DIR)/$(c).txt)
	$(PYTHON) model/fit_alpha.py --spread $^

alpha-json: | $(ALPHA_DIR)/tt.txt
	$(PYTHON) model/fit_alpha.py --write model/alpha.json $(ALPHA_DIR)/tt.txt
