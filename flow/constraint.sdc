# Armquant controller constraints
current_design armquant_ctrl

# Every register runs on CLK falling edges. The analog blocks take CLK at
# the same port, so the port delays below count from its edges.
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The clock echo toggles a flop of its own, synchronised in two stages on CLK.
# Its phase to CLK follows the VIN-domain delays, so the crossing keeps only
# a bound of one charge window and no hold check.
create_clock -name echo -period 500 [get_ports echo]
set_max_delay 250 -ignore_clock_latency -from [get_clocks echo] -to [get_clocks clk]
set_false_path -hold -from [get_clocks echo] -to [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers: kit buffers from the host, dshift's small inverter for dec and echo
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n code[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {dec echo}]

# RST_N and CODE come from the host and are synchronised on falling edges.
# We budget them as launched at CLK rising edges, which keeps the first
# synchroniser stage's path short even when the host is asynchronous.
set_input_delay -clock clk -max 100 [get_ports {rst_n code[*]}]
set_input_delay -clock clk -min 0 [get_ports {rst_n code[*]}]

# dec settles after the reset pulse (20 ns), the evaluation at slow and cold
# (40 ns) and dshift (20 ns), and holds until the next rising edge
set_input_delay -clock clk -max 100 [get_ports dec]
set_input_delay -clock clk -min 2 [get_ports dec]

# Outputs change on falling edges and must pass their level shifter and the
# closed sample switch before the next rising edge starts an evaluation
set core_outputs [all_outputs]
set_output_delay -clock clk -max 200 $core_outputs
set_output_delay -clock clk -min 0 $core_outputs

# Each output drives one level shifter. Their inputs take 30 fF (lshift) and
# 9 fF (lshift_single) over a 1.2 V step at tt, and 10 fF of wire is added.
set_load 0.04 [get_ports {tap[*] trim[*] rng[*] cal}]
set_load 0.02 [get_ports {seg[*] hlu hld seln selp reg_en}]

# 5 % derate, early and late, on cells and nets at both corners. The flow
# writes it into every stage's SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
