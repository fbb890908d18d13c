# pll_ctrl constraints

current_design pll_ctrl

# clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name clk_div2 -period 5.0 [get_ports clk_div2]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load every port
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# register port and guard on ref
# guard is asynchronous and enters through a two-flop synchroniser, so its delay only bounds the wire.
set ref_inputs [get_ports {addr[*] wdata[*] we guard}]
set_input_delay -clock ref_clk -max 4.0 $ref_inputs
set_input_delay -clock ref_clk -min 0.0 $ref_inputs

# fb on clk_div2
# fb is asynchronous to clk_div2 and enters through a two-flop synchroniser, so its delay only bounds the wire.
set_input_delay -clock clk_div2 -max 1.0 [get_ports fb]
set_input_delay -clock clk_div2 -min 0.0 [get_ports fb]

# reset into both domains
# rst_n reaches the reset synchroniser of each domain, so it takes a delay on each clock. Its budget is a fifth of
# the clk_div2 period on both, because a path from the ref delay to a clk_div2 flop is held to the crossing bound.
set_input_delay -clock ref_clk -max 1.0 [get_ports rst_n]
set_input_delay -clock ref_clk -min 0.0 [get_ports rst_n]
set_input_delay -clock clk_div2 -max 1.0 -add_delay [get_ports rst_n]
set_input_delay -clock clk_div2 -min 0.0 -add_delay [get_ports rst_n]

# outputs from ref flops
set ref_outputs [get_ports {rdata[*] reg_en guard_en guard_clr pfd_long band[*] icp[*] trim[*]}]
set_output_delay -clock ref_clk -max 4.0 $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# outputs from clk_div2 flops
set div2_outputs [get_ports {ref_lost ref_missing}]
set_output_delay -clock clk_div2 -max 1.0 $div2_outputs
set_output_delay -clock clk_div2 -min 0.0 $div2_outputs

# outputs that gate a ref flop with a watchdog flop
# These take the clk_div2 budget on both clocks, for the same reason as rst_n.
set mixed_outputs [get_ports {pump_en lock preset select}]
set_output_delay -clock ref_clk -max 1.0 $mixed_outputs
set_output_delay -clock ref_clk -min 0.0 $mixed_outputs
set_output_delay -clock clk_div2 -max 1.0 -add_delay $mixed_outputs
set_output_delay -clock clk_div2 -min 0.0 -add_delay $mixed_outputs

# crossings between ref_clk and clk_div2
# Every crossing between flops ends on a two-flop synchroniser (sync_bits, reset_sync, or a watchdog level chain
# that ref clears), so the two clocks' phases are unrelated and no hold check applies. The Gray counts need their
# bits to arrive within one clk_div2 period of each other, so each crossing keeps a bound of 5 ns that ignores clock
# latency. The same bound covers rst_n and the four mixed outputs where they are timed against the other clock.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_div2] -to [get_clocks ref_clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks clk_div2]
set_false_path -hold -from [get_clocks clk_div2] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk_div2]
