# -----------------------------------------------------------------------------
# constraint.sdc  sequencer timing at the 1 MHz bench clock
# -----------------------------------------------------------------------------

current_design guestrail_seq

# clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports
set inputs  [get_ports {rst_n test pg uv ov}]
set outputs [get_ports {load_on so busy}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.0                    $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
