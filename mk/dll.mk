# dll: the reference DLL's own benches beside `make dll` (mk/rdll.mk). A scratch configuration lists the benches
# that sertel.toml does not list yet (dll_cell, rdll_vstep, dll_off); runs go to build/signoff/dll.*.
#   make dll-cell        σ(cell delay) from fixed-seed mismatch draws at tt (R19): 8 samples of 16 cells each
#   make dll-fine        the FINE loop from near lock, cycle by cycle (tt, -20 C; DLL_VC0 = the lock VCTRL)
#   make dll-kick        the FINE pump alone: VCTRL's kick at each bbpd_r flip (tt, ss, ff, sf, fs at -20 C)
#   make dll-det         decision points of bbpd_r and the early detector against the TAP16-TAP0 skew (five corners,
#                        -20 and 85 C)
#   make dll-off         supply current with EN low, clock running at clkin's input (R22; tt at 30 and 85 C)
#   make dll-corners     the dll bench at the five corners, -20 and 85 C, DLL_J runs at a time (each run ends 5
#                        cycles after LOCKED)
.PHONY: dll-cell dll-corners dll-det dll-fine dll-kick dll-off
DLL_VC0 ?= 0.5166
DLL_CFG := build/scratch/dll/cfg.toml
DLL_VC ?= 0.6
DLL_J ?= 2
$(DLL_CFG): signoff/sertel.toml mk/dll.mk
	@mkdir -p $(dir $@)
	@sed -n '/^\[library\]/,/^\[\[bench\]\]/p' signoff/sertel.toml | sed '$$d' > $@.body
	@{ echo 'include = "signoff/sertel.limits.toml"'; cat $@.body; \
	  printf '\n[[bench]]\nname = "dll"\ndeck = "benches/dll.sp"\nminutes = 60\n'; \
	  printf '\n[[bench]]\nname = "dll_cell"\ndeck = "benches/dll_cell.sp"\n'; \
	  printf '\n[[bench]]\nname = "rdll_vstep"\ndeck = "benches/rdll_vstep.sp"\n'; \
	  printf '\n[[bench]]\nname = "dll_fine"\ndeck = "benches/dll_fine.sp"\nminutes = 30\n'; \
	  printf '\n[[bench]]\nname = "cp_kick"\ndeck = "benches/cp_kick.sp"\n'; \
	  printf '\n[[bench]]\nname = "dll_off"\ndeck = "benches/dll_off.sp"\n'; \
	  printf '\n[[bench]]\nname = "dll_det"\ndeck = "benches/dll_det.sp"\n'; } > $@

dll-cell: netlist $(DLL_CFG)
	signoff sim -j 2 $(DLL_CFG) dll_cell --corner tt --at vc=$(DLL_VC) --samples 8 --out build/signoff/dll.cell

dll-corners: netlist $(DLL_CFG)
	signoff sim -j $(DLL_J) $(DLL_CFG) dll --corner tt,ss,ff,sf,fs --out build/signoff/dll.corners

dll-det: netlist $(DLL_CFG)
	signoff sim -j $(DLL_J) $(DLL_CFG) dll_det --corner tt,ss,ff,sf,fs --at temp=-20,85 --out build/signoff/dll.det

dll-fine: netlist $(DLL_CFG)
	signoff sim $(DLL_CFG) dll_fine --corner tt --at temp=-20 --at vc0=$(DLL_VC0) --out build/signoff/dll.fine

dll-kick: netlist $(DLL_CFG)
	signoff sim -j 2 $(DLL_CFG) cp_kick --corner tt,ss,ff,sf,fs --at temp=-20 --out build/signoff/dll.kick

dll-off: netlist $(DLL_CFG)
	signoff sim -j 2 $(DLL_CFG) dll_off --corner tt --at temp=30,85 --out build/signoff/dll.off
