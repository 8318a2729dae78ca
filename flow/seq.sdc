# seq.sdc: constraints of the test sequencer rtl/seq.sv (sky130hd, units ns and pF).
# clk is ph2 of the modulator's 250 kHz clock: a 4 us cycle. dout (the comparator's latch) changes
# after ph2 falls, about half a cycle after the rising edge; the outputs drive kit buffers
# (sky130_fd_sc_hd__buf_2) into the switch drivers and must settle within half a cycle.
current_design seq

set clk_period 4000.0
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter of ph2 is a setup matter; a hold check compares one edge with itself (skew only).
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# dout: valid from 55 % of the cycle after the rising edge (end of ph2 plus the comparator and
# its latch) until the edge after next; min 45 %.
set_input_delay -max [expr 0.55 * $clk_period] -clock clk [get_ports dout]
set_input_delay -min [expr 0.45 * $clk_period] -clock clk [get_ports dout]

# rst_n, test_en and win_long are asynchronous to clk: each enters through a two-flop
# synchroniser, so no path from them is timed against the clock (rst_n's async clear included).
# test_en also gates sel directly (sel = 00 at once when test_en falls): an untimed path too.
set_input_delay 0.0 -clock clk [get_ports {rst_n test_en win_long}]
set_false_path -from [get_ports {rst_n test_en win_long}]

set_input_transition 1.0 [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -max [expr 0.5 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# 5 % derate on every cell and net delay (late slower, early faster).
set_timing_derate -late 1.05
set_timing_derate -early 0.95
