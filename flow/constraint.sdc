set period 50.0
set input_share 0.3
set output_share 0.5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set inputs [get_ports {rst_n en recal}]
set outputs [all_outputs]

set_input_transition 0.2 [all_inputs]
set_load 0.02 $outputs

set_input_delay -clock clk -max [expr {$input_share * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# the encoder's code is valid 20 ns after the falling edge that starts evaluate, and clears
# after the rising edge that samples it
set_input_delay -clock clk -max [expr {$period / 2 + 20.0}] [get_ports {code_d[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {code_d[*]}]

# the trim outputs must settle before the falling edge starts the evaluate phase
set_output_delay -clock clk -max [expr {$output_share * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
