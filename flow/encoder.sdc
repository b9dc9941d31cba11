# Encoder timing at 250 MHz on the latch clock
create_clock -name eclk -period 4.0 [get_ports clk]

# comparator decisions
# t changes one decision time after latch rises, and latch rises after eclk (0.19 ns at slow_cold,
# 0.11 ns at fast_hot). The slowest decision is the extracted comparator's 1.04 ns at slow_cold and
# the fastest 0.15 ns at fast_hot.
set_input_delay -max [expr {0.19 + 1.04}] -clock eclk [get_ports {t[*]}]
set_input_delay -min [expr {0.11 + 0.15}] -clock eclk [get_ports {t[*]}]

# en is asynchronous and reaches the registers through the two-flop synchroniser
set_false_path -from [get_ports en]

# d is read one period later outside the macro
set_output_delay 0 -clock eclk [all_outputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
