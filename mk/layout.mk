# The drawn core (layout/core.tcl, Magic on the kit's sg13g2 tech).  GDS and Magic's views go to build/layout/.
#   make layout        build/layout/core.gds
#   make layout-png    docs/core_layout.png (KLayout in batch)
#   make layout-part   DRC and LVS of what is drawn (everything but the regulator) against spice/core.spice less
#                      xvreg and its wire-load estimates, VREG a port: a configuration made in build/layout/part/
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout layout-png layout-part
layout: $(LAYOUT_DIR)/core.gds
$(LAYOUT_DIR)/core.gds: layout/core.tcl
	@mkdir -p $(LAYOUT_DIR) && rm -f $@ $(LAYOUT_DIR)/*.mag
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl $(CURDIR)/$@ >magic.log 2>&1
	@test -s $@ && ! grep -q 'error\|Failure' $(LAYOUT_DIR)/magic.log || { rm -f $@; cat $(LAYOUT_DIR)/magic.log; exit 1; }

layout-png: $(LAYOUT_DIR)/core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=docs/core_layout.png -rd w=1400 -rd h=260

layout-part: $(LAYOUT_DIR)/core.gds $(NET) spice/core.spice
	@mkdir -p $(LAYOUT_DIR)/part
	sed -e '/^xvreg /d' -e '/vreg\.spice/d' -e '/cparasitic/d' -e 's#\.\./build/#../../#' \
	  -e 's/^\.subckt core .*/.subckt core CKC MS6 MS7 MS8 MS9 MS10 MS11 COUT VREG VDD VSS/' \
	  spice/core.spice > $(LAYOUT_DIR)/part/core.spice
	printf '%s\n' 'kind = "analog"' 'kit = "ihp-sg13g2"' 'name = "core_part"' '[library]' 'cells = ["core"]' \
	  'schematic = "$(LAYOUT_DIR)/part/{cell}.spice"' 'layout = "$(LAYOUT_DIR)/core.gds"' > $(LAYOUT_DIR)/part/core_part.toml
	signoff run $(LAYOUT_DIR)/part/core_part.toml --only drc
	signoff run $(LAYOUT_DIR)/part/core_part.toml --only lvs
