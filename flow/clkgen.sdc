# clkgen at 40 MHz, the top of the clock sweep
current_design clkgen

set period 25.0
create_clock -name clk -period $period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The clock ends at the phase select gate. Beyond it, CLK becomes the phases,
# which leave as clocks of the switch network and are judged by the gap benches.
set_sense -type clock -stop_propagation [get_pins select_gate/Y]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.3 [get_ports {PHI1 PHI1D PHI2 PHI2D PHI1DB PHI2DB}]
# PHI1B and PHI2B reach the switch network's ports but no switch
set_load 0.02 [get_ports {PHI1B PHI2B}]
set_load 0.1 [get_ports {RST RSTB}]
# The outputs get no output delay, because the phases and the reset drive the
# switch network's gates and no register.

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RSTN falls at any time and its rise is taken up by the two synchroniser flops,
# so it keeps only a one-period bound and no hold check
set_max_delay $period -ignore_clock_latency -from [get_ports RSTN]
set_false_path -hold -from [get_ports RSTN]

# Each delayed phase holds the other NOR's output low until it has fallen. That
# handshake makes a loop through both delay chains, which we cut at the NORs'
# feedback pins so that the paths from CLK through each chain stay timed. The
# gap it makes is measured by the logic bench and the transistor gap bench.
set_disable_timing -from B -to Y [get_cells {nor_one nor_two}]
