current_design niakeep_ctrl

set period 20.0
set io_delay [expr {0.3 * $period}]

create_clock -name CLK -period $period [get_ports CLK]

# PORTS
# The chip around the macro takes 30% of the cycle on each side. Minimum delays are zero, so that inputs and
# outputs get no hold credit from the wiring outside.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_input_delay  -clock CLK -max $io_delay $inputs
set_input_delay  -clock CLK -min 0         $inputs
set_output_delay -clock CLK -max $io_delay $outputs
set_output_delay -clock CLK -min 0         $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 $outputs
