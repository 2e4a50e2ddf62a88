current_design espel_ctrl

# 20 MHz detection clock
create_clock -name clk -period 50.0 [get_ports clk]

# 5 percent on every delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins driven through 200 ohm
# The core's controls go into a buf_1 or buf_2 of espel.spice. det_en goes into a level shifter
# (20 fF), and READY and the codes into a level shifter and a macro pin of 5 fF.
set_input_transition 0.2 [all_inputs]
set_load 0.003 [get_ports {gclk hold clr share cnt_en}]
set_load 0.020 [get_ports det_en]
set_load 0.025 [get_ports {ready ncode* pcode*}]

# pd and resetb are asynchronous to clk; the wake-up synchroniser takes the release
set_false_path -from [get_ports {pd resetb}]

# comparator outputs
# Each comparator decides on a strobe that the phase generator raises after a gclk edge (1.1 ns
# of non-overlap at least), and settles within 15 ns of that edge, well inside the 25 ns half.
set comparators [get_ports {cmpn cmpp}]
set_input_delay -clock clk -max 15.0 $comparators
set_input_delay -clock clk -min 1.0 $comparators
set_input_delay -clock clk -clock_fall -max 15.0 -add_delay $comparators
set_input_delay -clock clk -clock_fall -min 1.0 -add_delay $comparators

# controls and codes must settle within the high half in which they change, because the phase
# generator's first enable latch closes at its end
set controls [get_ports {det_en hold clr share cnt_en ready ncode* pcode*}]
set_output_delay -clock clk -max 25.0 $controls
set_output_delay -clock clk -min 0.0 $controls
