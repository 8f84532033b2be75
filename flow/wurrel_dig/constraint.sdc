current_design wurrel_dig

# CLOCKS
# 1.5 GHz is 666.667 ps. Rounded to 666.7 ps it would time clk_word at 2666.8 ps, slower than
# 375 MHz. The number stays literal because the flow takes synthesis's target from the first
# -period in this file.
create_clock -name clk_1g5 -period 666.667 [get_ports clk_1g5_i]
set clk_1g5_period [get_property [get_clocks clk_1g5] period]
set clk_word_period [expr {4 * $clk_1g5_period}]

# The tree builder fails on a generated clock at the divider register's own output, so clk_word
# is defined on the buffer that follows it.
create_generated_clock -name clk_word -source [get_ports clk_1g5_i] -divide_by 4 \
  [get_pins u_capture.u_clk_word_buffer/Y]

# WORD CROSSING
# hold_q loads on the clk_1g5 edge that takes clk_word low and then holds for four cycles, so the
# clk_word edge that samples it comes two cycles after the load and two before the next one.
set hold_registers [get_cells u_capture.hold_q*]
set_multicycle_path -setup -start 2 -from $hold_registers -to [get_clocks clk_word]
set_multicycle_path -hold -start 3 -from $hold_registers -to [get_clocks clk_word]

# WORD RESET
# The word domain's reset synchroniser takes any release time of rst_1g5_n, so the release keeps
# a bound of one clk_1g5 period and no removal check.
set word_reset_registers [get_cells u_rst_word.sync_q*]
set_max_delay -ignore_clock_latency -from [get_clocks clk_1g5] -to $word_reset_registers $clk_1g5_period
set_false_path -hold -from [get_clocks clk_1g5] -to $word_reset_registers

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4.0 [all_outputs]

# DEMUX INPUTS
# The demux changes d and err on the falling edge of clk_1g5, half a period ahead of the
# capture edge. ORFS reads a copy of this file from its results folder, so the run script
# passes the path of the delays.
if {[info exists ::env(WURREL_DEMUX_DELAYS)]} {
  source $::env(WURREL_DEMUX_DELAYS)
} else {
  source [file join [file dirname [info script]] demux_delays.sdc]
}
set demux_ports [get_ports {d_i[*] err_i}]
set_input_delay -clock clk_1g5 -clock_fall -min $demux_clk_to_data_min_ps $demux_ports
set_input_delay -clock clk_1g5 -clock_fall -max $demux_clk_to_data_max_ps $demux_ports

# WORD CLOCK PORTS
# Everything on the word clock outside the logic is clocked by clk_word_o, so these budgets
# count from the clock's arrival at that port. An input changes no sooner than a tenth of a
# period after that edge.
set word_inputs [get_ports {psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*]}]
set word_outputs [get_ports {prdata_o[*] pready_o word_o[*] word_err_o[*] b_o[*] t_o[*] l_o[*]
  re_o[*] ro_o[*] rx_o[*] cal_o idle_req_o}]
set word_reference [get_ports clk_word_o]
set_input_delay -clock clk_word -reference_pin $word_reference -max [expr {0.5 * $clk_word_period}] $word_inputs
set_input_delay -clock clk_word -reference_pin $word_reference -min [expr {0.1 * $clk_word_period}] $word_inputs
set_output_delay -clock clk_word -reference_pin $word_reference -max [expr {0.4 * $clk_word_period}] $word_outputs
set_output_delay -clock clk_word -reference_pin $word_reference -min 0 $word_outputs

# clk_word_o carries the word clock itself and is the reference of the budgets above, so it has
# no data path of its own to time.
set_output_delay -clock clk_word 0 $word_reference
set_false_path -to $word_reference

# RESET
# rst_ni is asynchronous and reaches only the reset synchroniser, which retimes its release, so
# it has no clock edge to keep. It is held to one clk_1g5 period and has no hold check.
set_max_delay -ignore_clock_latency -from [get_ports rst_ni] $clk_1g5_period
set_false_path -hold -from [get_ports rst_ni]
