# ------------------------------------------------------------------------------
# constraint.sdc   timing constraints of the calibration logic
# ------------------------------------------------------------------------------

current_design calibration

# Clock
# Every register acts on the falling edge of clk, at the end of ph1. The clock
# is declared as it arrives, and the timer finds the falling edge through the
# registers' inverted clock.
create_clock -name clk -period 100 [get_ports clk]

# Drivers and loads
# Each output drives the stage's kit gates (two trim arrays for a trim bit, up
# to eight gates for cal) and their wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports cmp]
set_load 0.03 [all_outputs]

# Comparison input
# The zero comparator latches cmp as ph2 falls, just after clk rises, and
# resolves within 2 ns. It is timed from the rising edge with a tenth of the
# period, which leaves the logic the rest of the high phase.
set_input_delay -clock clk -max 10 [get_ports cmp]
set_input_delay -clock clk -min 0  [get_ports cmp]

# Pin inputs
# start, count and rst_n come from pins, launched by the falling edge outside.
# The outside takes 40% of the period, and may change them right at the edge.
set pins [get_ports {start count[*] rst_n}]
set_input_delay -clock clk -clock_fall -max 40 $pins
set_input_delay -clock clk -clock_fall -min 0  $pins

# Outputs
# ph2 rises about 1 ns after clk falls at the fast corner, and the new trim,
# cal and pol must reach the stage's switches within 2 ns of that. The logic
# gets 3 ns after the falling edge, and the stage the other 97 ns.
set_output_delay -clock clk -clock_fall -max 97 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0  [all_outputs]
