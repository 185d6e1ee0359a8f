current_design sequencer

source /opt/signoff/sdc.tcl

# clock
set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drivers and loads
# the switch outputs each drive one kit buf_4 beside the sequencer, the chip outputs a longer route
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [get_ports {code blank reset strobe clear}]
set_load 0.020 [get_ports {data valid}]
set_max_fanout 10 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# reset release
# rst_n must rise between 1 ns after one rising edge and 1 ns before the next, so release_sync times its
# recovery and removal against that window; its assertion is asynchronous and needs no clock.
set_input_delay {*}$outside -max 4.0 [get_ports rst_n]
set_input_delay {*}$outside -min 1.0 [get_ports rst_n]

# channel select
# timing exception: chan is asynchronous and passes a two-flop synchroniser, so it keeps only a bound on its
# wire to the first stage and no hold check.
set_max_delay 2.5 -ignore_clock_latency -from [get_ports {chan[*]}]
set_false_path -hold -from [get_ports {chan[*]}]

# latch decision
# the latch decides after the strobe rises at the falling edge in clock 0, within 5 ns at the slow corner
set_input_delay {*}$outside -clock_fall -max 5.0 [get_ports decision]
set_input_delay {*}$outside -clock_fall -min 0.5 [get_ports decision]

# timing exception: the data register takes decision only at the rising edge that starts clock 2, 7.5 ns
# after the strobe rise, so the setup check moves one period later and the hold check stays at the launch.
set_multicycle_path 2 -setup -from [get_ports decision]
set_multicycle_path 1 -hold -from [get_ports decision]

# switch controls
# code and blank leave on the falling edge and must reach the switches before the line edge at the next
# rising edge. The output delay is the kit buf_4 and a switch turning off at the slow corner. switchdrv holds
# the swap behind the blank on purpose, so the code gets the blank's budget and the flow bench holds the two
# within 0.25 ns. reset and the strobe fall leave on the rising edge and must settle before the code moves at
# the next falling edge.
set_output_delay {*}$outside -max 0.7 [get_ports {code blank}]
set_output_delay {*}$outside -min 0.0 [get_ports {code blank}]
set_output_delay {*}$outside -clock_fall -max 0.7 [get_ports {reset strobe}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {reset strobe}]

# clear and the chip outputs
set_output_delay {*}$outside -max 1.0 [get_ports {clear data valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {clear data valid}]
