# SERTEL review table

Each finding of the SERTEL design review (R1-R11), the bench or test that shows it handled, and its state. States:
**shown** (the named run shows it, figure quoted), **built** (the fix is in the circuit or logic, the showing run is
not yet made or not yet passing), **pending** (not built; on signoff/pending where it carries a row).

| finding | fix in the design | shown by | state |
|---|---|---|---|
| R1 gear change overshoots, LOCKED too early | gear flops in the DLL's TAP0 domain (spice/rdll.spice); LOCKED from a lock detector (rtl/sertel_ctrl.sv) | dll bench at every corner; ctrl bench | see below |
| R2 constant-charge pump too slow at fast corners | FAST/COARSE/FINE pump currents (cells/cp.sch) | dll bench at ff and fs, -20 C; sensor first_code | see below |
| R3 false crossing at T/2 | win flop qualifies the crossing; 4 blank cycles; win = 0 drops LOCKED; LOCK_FAIL after 512 | dll run with ripple during acquisition; restart run; ctrl bench | see below |
| R4 C and D paths not the same gates | cpath repeats mux leaf, shaper, 32-unit pi_rep, obuf; same input stage (clkin) | C and D path delays at code 0 | see below |
| R5 alpha budget | equal NMOS/PMOS edges in scell; alpha spread over five corners | make alpha-corners; model error row | see below |
| R6 interpolator INL | long-enable units and 300 fF summing node (cells/pi_unit.sch); shaper ramps >= 1.25 ns | pi bench over 32 steps | see below |
| R7 sixteen noiseless codes average nothing | 2-bit dither in obuf of the C path (cells/obuf.sch), stepped every 4 codes | dither bench; model average | see below |
| R8 DC supply budget | cascoded gain stage, VREG line regulation | vreg_line at ss -20 C and ff 85 C; supply row | see below |
| R9 ripple budget | gain stage referenced to VDD; filter split VSS/VDD | vreg_step; rdll_vstep; ripple row | see below |
| R10 model follows the controller | model computes the floor and the 5-step trim | agree row; model unit test | pending: the model is not built |
| R11 CI budget | single codes on transistors; runs stop at the first code | measured wall time per simulated us; CI total | see below |
