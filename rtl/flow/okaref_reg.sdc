# ----------------------------------------------------------------------------
# okaref_reg.sdc: 10 MHz clock, port delays and derates
# ----------------------------------------------------------------------------

set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set inputs [get_ports {code_in[*] rst_n}]

# The code and reset are driven from registers of the integrating chip on
# the rising edge. The code may change as late as the falling edge, half a
# period before the edge that loads it, as the benches drive it. The
# earliest change is taken as 0.2 ns, a short clock-to-output delay at the
# fast corner with no wire, so that the hold checks are pessimistic.
set_input_delay -clock clk -max [expr {$clk_period / 2}] $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

set outputs [get_ports {code[*]}]

# Each bit drives a level shifter and its switches, and the output must
# settle within 80 ns of the edge, so the register has 20 ns to deliver the
# code. The load is the level shifter's input and its wire.
set_output_delay -clock clk -max [expr {$clk_period - 20.0}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs
