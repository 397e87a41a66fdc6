# naplock_logic timing, in ps and fF
current_design naplock_logic

set ckr_period 2500
set div_period 1400

# clocks
create_clock -name ckr -period $ckr_period [get_ports ckr]
create_clock -name div -period $div_period [get_ports div]
set_clock_uncertainty 20 [all_clocks]

# DIV runs from the ring with no phase relation to CKR. Every crossing is
# held to one DIV period, so the Gray bus shows the CKR side at most one bit
# in flight, and the single-bit synchronizers get the same bound. Hold and
# removal across the crossing have no meaning and are cut.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div] -to [get_clocks ckr]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks ckr] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ckr]
set_false_path -hold -from [get_clocks ckr] -to [get_clocks div]

# inputs
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_input_delay -max 500 -clock ckr $data_inputs
set_input_delay -min 100 -clock ckr $data_inputs

# The detector's retiming flops change S on CKR's falling edge.
set_input_delay -max 150 -clock ckr -clock_fall [get_ports {s[*]}]
set_input_delay -min 50 -clock ckr -clock_fall [get_ports {s[*]}]

# rst_n is asserted at any time but must be released by a CKR flop of the
# host, since the register file takes the raw reset. The input delays above
# set that flop's window for recovery and removal.

# outputs
set_load 2 [all_outputs]
set_output_delay -max 500 -clock ckr [all_outputs]
set_output_delay -min 0 -clock ckr [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
