# SERTEL controller: one clock, CLK, the 100 MHz bench clock.
current_design sertel_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# EN, TRIM, LOAD, M_IN and NC_IN come from the radio's logic on the same clock.
set sync_in [get_ports {EN TRIM LOAD M_IN* NC_IN*}]
set_input_delay -max 3.0 -clock clk $sync_in
set_input_delay -min 0.2 -clock clk $sync_in
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# RST_N (asynchronous, released through two flops) and the flags from the analog blocks (EARLY from bbpd_m,
# BBPD, WIN and FINE from the DLL's TAP0 domain, each into two flops) have no timing relation to CLK.
set_false_path -from [get_ports {RST_N EARLY BBPD WIN FINE}]

# Outputs drive the analog blocks' input gates (selects, dither, DLL_RST, VREG_EN) and the radio's logic;
# they must settle in the first 30% of the cycle.
set_output_delay -max 3.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5% derate on every delay: late paths 5% slower, early paths 5% faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
