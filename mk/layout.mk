# The drawn core (layout/core.tcl, Magic on the kit's sg13g2 tech; layout/fix_res.py adds the poly resistors' layers).
# GDS and Magic's views go to build/layout/, never into git: CI builds them.
#   make layout        build/layout/core.gds
#   make layout-png    docs/core_layout.png (KLayout in batch)
#   make layout-check  signoff's drc and lvs groups on signoff/core.toml (the kit's deck; netgen against spice/core.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout layout-png layout-check
layout: $(LAYOUT_DIR)/core.gds
$(LAYOUT_DIR)/core.gds: layout/core.tcl layout/fix_res.py
	@mkdir -p $(LAYOUT_DIR) && rm -f $@ $(LAYOUT_DIR)/*.mag
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl $(CURDIR)/$@ >magic.log 2>&1
	@test -s $@ && ! grep -q 'error\|Failure' $(LAYOUT_DIR)/magic.log || { rm -f $@; cat $(LAYOUT_DIR)/magic.log; exit 1; }
	klayout -zz -r layout/fix_res.py -rd gds=$@ >$(LAYOUT_DIR)/fix_res.log 2>&1 || { rm -f $@; cat $(LAYOUT_DIR)/fix_res.log; exit 1; }

layout-png: $(LAYOUT_DIR)/core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=docs/core_layout.png -rd w=1400 -rd h=420

layout-check: $(LAYOUT_DIR)/core.gds $(NET)
	signoff run signoff/core.toml --only drc
	signoff run signoff/core.toml --only lvs
