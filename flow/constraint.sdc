current_design sequencer

# The registers run on clk & ~pd. The gate passes clk on as the same clock, so it needs no
# generated clock, and the timer checks pd against clk at the gate as a clock gating check.
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pin interface
# The inputs come from the chip's control logic and the outputs drive the slice's bias and OTA
# switches, which take levels rather than sample them; a fifth of the period on each side is ample.
set inputs [get_ports {pd ota_en}]
set outputs [get_ports {bias_en ota_on hold ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

set_input_delay -clock clk -max 10 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 10 $outputs
set_output_delay -clock clk -min 0 $outputs

# Both inputs are asynchronous to clk: ota_en meets a two-flop synchroniser, and pd clears the
# registers and stops the clock at the gate. Their hold, removal and gating hold checks are false
# paths, while setup, recovery and gating setup stay bounded by the input delay.
set_false_path -hold -from $inputs
