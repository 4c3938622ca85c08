# puf_ctrl, the logic of sawgrass-key: one clock, clk, at 10 MHz.
#
# Port budgets. The host drives chal, trim_start, margin, trim_load, trim_in and rst_n from registers on
# the rising edge of clk and samples resp_q, trim_done, trim_code, err and sat on the next one; 20 % of
# the period (20 ns) is left to the host's side of each crossing (its clock-to-output and wiring, or its
# input logic and setup), 80 % to this block. The least delays are 0: the host gets no credit for its
# own clock-to-output, and its hold time is taken as 0.
# resp comes from the SR latch, which the comparator sets after the falling edge: a decision takes 5 to
# 20 ns, up to 35 ns at ff 85 C (docs/datasheet.md), so resp counts 35 ns from the falling edge and may
# change right at it.
# ch_en, chr_en, test and t drive the array's drivers, the test switches and the trim DAC, which act in
# the high phase and at the falling edge: the same 20 % budget holds them well inside that.
# rst_n is released by the host's register, so its recovery and removal are timed like a data input.
# Delays count from the mean clock arrival at the registers once the tree is built (signoff help
# timing); before the tree, from the ideal clock.

current_design puf_ctrl

set clk_period 100.0
set io_budget [expr {0.2 * $clk_period}]
set resp_decision 35.0

create_clock -name clk -period $clk_period [get_ports clk]
# Jitter and margin: 0.2 ns against setup, 0.05 ns against hold
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Outside drivers and loads: a buffer of drive 4 at each input, 10 fF at each output
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5 % on-chip variation on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set host_inputs [get_ports {chal[*] trim_start margin[*] trim_load trim_in[*] rst_n}]
set_input_delay {*}$outside -max $io_budget $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_input_delay {*}$outside -clock_fall -max $resp_decision [get_ports resp]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports resp]
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
