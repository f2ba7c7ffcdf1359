# rdll: the reference DLL. `make dll` runs its lock bench at the typical corner (both temperatures of the row);
# `make rdll-vstep` runs the open-loop supply-step bench (a scratch configuration: the bench is not yet in sertel.toml).
.PHONY: dll rdll-vstep
dll: netlist
	signoff sim signoff/sertel.toml dll --corner tt

RDLL_CFG := build/scratch/rdll/cfg.toml
rdll-vstep: netlist
	@mkdir -p $(dir $(RDLL_CFG))
	@sed -n '/^\[library\]/,/^\[\[bench\]\]/p' signoff/sertel.toml | sed '$$d' > $(RDLL_CFG).body
	@{ echo 'include = "signoff/sertel.limits.toml"'; cat $(RDLL_CFG).body; \
	  printf '\n[[bench]]\nname = "dll"\ndeck = "benches/dll.sp"\n\n[[bench]]\nname = "rdll_vstep"\ndeck = "benches/rdll_vstep.sp"\n'; } > $(RDLL_CFG)
	signoff sim $(RDLL_CFG) rdll_vstep --corner tt
