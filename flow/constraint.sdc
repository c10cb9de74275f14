# PopHit sequencer constraints

current_design pophit_sequencer

# Row clock
# 100 MHz from the column periphery
create_clock -name clk -period 10 [get_ports clk]
# jitter and skew of the column's clock at hold and setup
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]

# Drivers and loads
# the column periphery drives CLK and PD through its own buffers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk pd}]
# DEC comes from the latch's small output stage
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports dec]
# a phase driver's input and its local wire, in pF
set_load 0.005 [get_ports {bias_en pre restore hold clamp az thr strobe}]
# the column bus to the periphery, in pF
set_load 0.02 [get_ports {hit ready}]

# Decision input
# DEC's budget after the k = 9 edge, for the strobe, its driver and the latch decision
set_input_delay -max 4.0 -clock clk [get_ports dec]
# and moves no earlier than the strobe's own clock-to-output and driver
set_input_delay -min 0.5 -clock clk [get_ports dec]

# Outputs
# phases settle within 2 ns of the clock edge, well inside their 10 ns cycle
set_output_delay -max 8.0 -clock clk [get_ports {bias_en pre hold clamp az thr strobe}]
# Restore also rises at a falling edge, so its budget counts back from the falling edge:
# 3 ns before it leaves 2 ns after a rising edge, as above, and 7 ns after a falling edge.
set_output_delay -max 3.0 -clock clk -clock_fall [get_ports restore]
# HIT and READY reach the periphery's registers within 7 ns
set_output_delay -max 3.0 -clock clk [get_ports {hit ready}]
# neither the drivers nor the periphery need hold time
set_output_delay -min 0.0 -clock clk [all_outputs]

# Power-down
# PD is asynchronous. Its release must reach every reset pin and the clock
# gate within half a cycle, so that each flop has left reset before the first
# edge at which its D differs from its reset value. Only the first synchroniser
# stage can see that edge together with the release, which is what the second
# stage is for. There is no hold or removal requirement.
# The zero input delay only ties PD to a clock for check_setup.
set_input_delay 0.0 -clock clk [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
