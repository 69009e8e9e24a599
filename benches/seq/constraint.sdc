current_design tmseq

# CLOCK
create_clock -name ph2 -period 200 [get_ports ph2]
set_clock_uncertainty 0.5 [get_clocks ph2]

# ASYNCHRONOUS INPUTS
# The strobe and the reset come from the tester with no timing to PH2, and each enters through
# its own two-flop synchroniser.
set_false_path -from [get_ports {strobe rstn}]
set_input_transition 1.0 [get_ports {strobe rstn}]

# OUTPUTS TO THE SWITCH DRIVER
# HOLD may change only inside PH2, which is high for the first half of the period.
set_output_delay -max 100 -clock ph2 [get_ports {tm[*] pre hold}]
set_output_delay -min 0 -clock ph2 [get_ports {tm[*] pre hold}]
set_load 0.02 [get_ports {tm[*] pre hold}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
