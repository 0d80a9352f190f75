# ragtempsense control constraints

set period 1000.0
set settle 50.0

# clock
# The falling-edge flip-flop behind AZ1 takes its data from rising-edge flip-flops, which the
# timer checks over the half cycle between the edges with no exception.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derate cells and wires by 5 percent
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_load 0.010 [get_ports {code[*] done phase}]

# DEC from the comparator
# The latch fires at the falling edge, so DEC is launched by that edge and only the low phase
# is left before the rising edge that samples it. The comparator is given 400 ns of it.
set_input_delay -clock clk -clock_fall -max 400.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# asynchronous START, MODE and DEM
# START passes two synchronising flip-flops. The host changes MODE and DEM only while START is
# low, but the control takes both in idle and again at the edge into cycle 13, so a change under
# a START pulse too short for the synchroniser reaches a flip-flop at any time. None of the three
# has a hold check, and the bound keeps each within a tenth of a cycle of its first flip-flop.
set_input_delay -clock clk 0.0 [get_ports {start mode dem}]
set_max_delay [expr {$period / 10}] -ignore_clock_latency -from [get_ports {start mode dem}]
set_false_path -hold -from [get_ports {start mode dem}]

# outputs to the analog section
# Every output is counted against the next falling edge, where the comparator fires. Lines moved
# at the rising edge must settle within 50 ns to leave the DAC and buffer the rest of the high
# phase. LATCH and DONE leave the kit's clock gates, whose own clock-gating check times each
# window against the gate's latch, so here only the gated clock is timed to the pin.
set_output_delay -clock clk -clock_fall -max [expr {$period / 2 - $settle}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
