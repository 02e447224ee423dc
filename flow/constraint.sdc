# vitrim_wake: 32.768 kHz chip clock, always-on domain (vddd 1.08-1.32 V)
current_design vitrim_wake

set clk_period 30517.6

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# on-chip variation, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# en_req comes from a register of the chip's always-on logic on the same clock, ready goes
# back to it; en, pre and fast go through the level shifters into the analog core. rst_n clears
# the flops at once, and its release comes from the chip's reset synchroniser on clk, so its
# recovery and removal are timed
set_input_delay -max 5.0 -clock clk [get_ports {en_req rst_n}]
set_input_delay -min 0.5 -clock clk [get_ports {en_req rst_n}]
set_output_delay -max 5.0 -clock clk [get_ports {en pre fast ready}]
set_output_delay -min 0.0 -clock clk [get_ports {en pre fast ready}]

# ok is the analog core's bias-good flag, asynchronous to clk and caught by the two-flop
# synchroniser: it keeps a delay bound to the first stage and no hold check
set_max_delay 100 -from [get_ports ok]
set_false_path -hold -from [get_ports ok]
