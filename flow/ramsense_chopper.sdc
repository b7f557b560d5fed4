# ---------------------------------------------------------------------------
# ramsense_chopper.sdc    Timing constraints of the chopper logic
# ---------------------------------------------------------------------------

current_design ramsense_chopper

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

# 40 MHz, the top of the 24 to 40 MHz clock range
set clk_period 25.0

create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set inputs  [get_ports {RST_N CHOP DIV[*]}]
set outputs [get_ports {PHA PHB DMA DMB SMP EN}]

# The logic supply's own gates drive the inputs, and each output drives one
# level shifter and its route to the analog side.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 $outputs

# CHOP and RST_N are asynchronous and DIV is static. They are still given a
# fifth of the period, so the synchroniser's first stage and the reset
# release are timed against a source on the same clock.
set_input_delay  -max 5.0 -clock clk $inputs
set_input_delay  -min 0.5 -clock clk $inputs
set_output_delay -max 5.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

set_max_fanout 8 [current_design]
set_max_transition 2.0 [current_design]
