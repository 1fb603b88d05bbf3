# ------------------------------------------------------------------------------
# bomvar: timing constraints of the sequencer (100 MHz, vddd 1.08 to 1.32 V)
# ------------------------------------------------------------------------------
# Read by the flow (synthesis, floorplan, after the tree) and by the per-corner timing of the
# routed block (logic/flow/sta.tcl). Times in ns, loads in pF.
current_design bomvar_seq

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The chip's logic drives the inputs through a buf_4; the outputs drive the switch cell's
# level-shifter inputs (two sg13_hv gates) and the wire to them, or the chip's logic.
set data_in [get_ports {strobe code[*] fine[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n strobe code[*] fine[*]}]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Port budgets against the registers' mean clock arrival ('-clock clk' before the tree):
# strobe, code and fine come from the chip's registers on the same clock, 2 ns late at most;
# busy and code_err go back to them, and the enables to the switch cell and the fine stage,
# with 2 ns left.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $data_in
set_input_delay {*}$outside -min 0.0 $data_in
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous: the synchroniser takes its release, so it carries only a bound on its
# assertion path to the synchroniser's clears, and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
