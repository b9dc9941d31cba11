# Encoder timing at 250 MHz on the latch clock
create_clock -name eclk -period 4.0 [get_ports clk]

# comparator decisions
# t changes one decision time after latch rises. The slowest is the extracted comparator at
# slow_cold and the fastest the architecture's 0.15 ns at fast_hot.
set_input_delay -max 1.04 -clock eclk [get_ports {t[*]}]
set_input_delay -min 0.15 -clock eclk [get_ports {t[*]}]

# en is asynchronous and reaches the registers through the two-flop synchroniser
set_false_path -from [get_ports en]

# d is read one period later outside the macro
set_output_delay 0 -clock eclk [all_outputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
