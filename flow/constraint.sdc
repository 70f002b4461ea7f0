# ----------------------------------------------------------------------
# constraint.sdc: bontra_seq at 20 MHz, 5 % derate
# ----------------------------------------------------------------------

current_design bontra_seq

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

set clk_period 50.0

create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

# Every port meets cells of bontra_logic on the same chip, and those
# cells take CLK straight from the pin, with no tree. The budgets are
# therefore counted from the ideal clock edge.

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# TE synchroniser, second flop: clock to Q plus wire
set_input_delay -clock clk -max 1.0 [get_ports tes]
set_input_delay -clock clk -min 0.1 [get_ports tes]

# Hold count from the D pins, which are held 2 ns either side of the edge
set_input_delay -clock clk -max [expr {$clk_period - 2.0}] [get_ports {d[*]}]
set_input_delay -clock clk -min 2.0                         [get_ports {d[*]}]

# TE mux and input register: 2 ns of setup at slow, 0.2 ns of hold
set_output_delay -clock clk -max  2.0 [get_ports {seq[*]}]
set_output_delay -clock clk -min -0.2 [get_ports {seq[*]}]
