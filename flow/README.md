# Controller: OpenROAD flow (`flow/`)

`make flow` (flow/run_flow.sh) takes rtl/sertel_ctrl.sv through the kit's stock OpenROAD flow (ORFS in
$FLOW_HOME, platform ihp-sg13g2) in build/flow/, then times the routed design itself and prints:

    route_violations = N   detailed router's last count (or its DRC report's entries, the larger) + antenna nets
    setup_slack_ns = X     worst setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) kit corners
    hold_slack_ns = Y      worst hold slack, same corners

| file | what |
|---|---|
| config.mk | ORFS design configuration: read_slang front end, CORNERS = slow fast with the kit's Liberty, hold and setup margins, clock tree (cluster size 8, buffer distance 100), fill without decaps |
| constraint.sdc | 100 MHz on CLK, 0.1 ns uncertainty; EN, TRIM, LOAD, M_IN, NC_IN 3 ns after CLK; RST_N and the analog flags (EARLY, BBPD, WIN, FINE: two-flop synchronisers) false paths; outputs settled 3 ns before the next edge, 20 fF; 5% derate (late x1.05, early x0.95); propagated clock once the tree is built |
| post_cts.tcl | after the tree: the SDC re-read with the clock propagated, setup and hold repair, legalisation |
| make_tracks.tcl, fastroute.tcl | tracks on the cells' grid (0.48 x 0.42 um) and a 30% layer adjustment |
| sta.tcl | OpenSTA on 6_final.odb with the flow's RC extraction (6_final.spef), both corners, the same SDC |
| flow_report.py | reads the route log, the DRC report and sta.tcl's log; any missing or incomplete report is an error (tests/test_ctrl_flow_report.py) |
| ctrl_spice.py | not part of the OpenROAD flow: writes spice/ctrl.spice (the controller as ngspice sees it) from the RTL's trim bracket and the co-simulation wrapper's bit map (`make ctrl-spice`; tests/test_ctrl_spice_gen.py) |

The synchronisers' first flops (4 endpoints) are unconstrained on purpose: their inputs have no timing relation
to CLK. Any failing step (ORFS, timing, a report) makes the script exit non-zero without figures.
