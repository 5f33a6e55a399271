# ----------------------------------------------------------------------------
# cyclic_fsm.sdc    timing constraints of the FSM
# ----------------------------------------------------------------------------

current_design cyclic_fsm

# Clock
set clk_period 800.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# Drivers and loads
# Each output drives one sg13g2_buf_1 (2.1 fF) and about 3 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Comparator decisions
# hi and lo move about 1 ns after the falling edge that strobes the
# comparators, and are sampled at the next rising edge.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports {hi lo}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {hi lo}]

# Enable and reset from the system, launched at the rising edge
set_input_delay -clock clk -max 20.0 [get_ports {en rst_n}]
set_input_delay -clock clk -min 0.0  [get_ports {en rst_n}]

# Switch enables
# The phase driver times its ordered openings and closings from the rising
# edge, so every enable must settle within 2 ns of it.
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] [get_ports {sw[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {sw[*]}]

# Code and done, sampled by the system at a rising edge
set_output_delay -clock clk -max 20.0 [get_ports {code[*] done}]
set_output_delay -clock clk -min 0.0  [get_ports {code[*] done}]
