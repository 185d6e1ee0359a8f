# gate netlist of the final routed sequencer for the power bench
# tap and fill cells hold no transistors and are left out; decap cells and the clock tree stay.
read_db $::env(FLOW_ODB)
write_verilog -remove_cells {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_*} $::env(FLOW_NETLIST)
